# osc: V1 swings ~150 mV, above the 100 mV target (open)

Symptom: benches/core.sp at tt, 27 C, 3.3 V gives V1 peaks of +148 / -164 mV and V1-V2 peaks
of +111 / -116 mV, against V1 <= 100 mV (DR3).

Cause: the swing is set by the limiter alone: V1-V2 ~ 4 vL sqrt(eps/(3(eps+2))) (ref. eq. 8),
V1 ~ sqrt(2) (V1-V2). presco_ota_nl is already near weak inversion (80/0.5 per side, 1.45 uA),
where vL cannot fall below ~sqrt(3) n phit (~69 mV, n = 1.54); the least-squares cubic fit over
+-140 mV that the model uses gives vL = 112 mV, and with eps(fit) = 0.38 that predicts 103 mV of
V1-V2, close to the 111 mV simulated. With eps in 0.35..0.55, V1 <= 100 mV is out of reach for a
plain PMOS pair limiter.

Effect seen: the MOS capacitor is still in inversion over the swing (benches/mcap.sp: C = 1.74 pF at
0.82 V, 1.79 pF at 0.92 V, 1.82 pF at 1.02 V, swing-averaged 1.79 pF), so f moves little.

Fix (not done): either accept ~150 mV and keep the amplitude line in the budget (mcap bench gives
the C(V) spread), or sharpen the limiter (subtract a linear OTA from a larger plain pair, so that Gh
stays while the cubic term grows, vL x ~0.85 for one extra G of current), or run eps at the low
end (0.35).
