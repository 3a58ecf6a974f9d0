# Extractor mirror: cascode bias left the current devices at the edge of saturation

**Symptom.** With PBC made by 5 PMOS units in series and NBC by 6 NMOS units in series, the
settled `benches/sce.sp` run (tt, 27 C, 3.3 V) showed 0.19 V across every PMOS current device
(VDD - 3.111 V) and 0.19 V across the NMOS folding sinks and leg sinks, against a saturation
voltage of about 0.2 V at i_f of 20-26: the copies' ratio then depends on their drain voltages.

**Cause.** A series stack of k units is a device of S/k; its Vgs at the unit current rises only
with sqrt(k) in strong inversion, and the cascodes' body effect takes part of that back. Five
and six units were too few.

**Fix.** PBC from 10 PMOS units in series and NBC from 12 NMOS units in series. Re-run: 0.34 V
across the PMOS current devices (node t_lina_a = 2.959 V), 0.33 V across the sinks (fa = 0.327 V),
I_X copy 1.010 uA and every tail within 2 % of its nominal value.
