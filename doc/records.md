# PRESCO long records and period jitter

## 1. Records

The Van der Pol model (`model/presco_vdp.va`) is run for 10 000 periods at tt, 27 C, kicked
from V1 = 150 mV above VREFF with `uic`. The first 100 us are dropped, and the period is taken
from the linearly interpolated rising zero crossings of V1 − V2 (±5 mV band). Each record is run
with a largest time step of 5 ns and again with 2.5 ns, with `method=gear reltol=1e-4` from
`signoff/presco.toml`. The spectrum is taken over the first 2000 measured periods, resampled at
64 points a period, with a four-term Blackman-Harris window. Each harmonic is the power summed
over its main lobe (±4 bins), relative to the fundamental.

The jitter estimate needs the output noise current of each transconductor. The extractor, the
mirror, the interpolator, the three OTAs and the comparator are simulated together with the
extractor's operating point from a 300 us operating-point transient, as `xloop` then used
(VCHS − VCHW = 2 uV). Each OTA's output, and every core input, is held at a noiseless copy of
VREFF, and its output current is read through a 0 V source and a 1 Ohm CCVS. `.noise` runs from
10 Hz to 100 MHz with the sparse solver (KLU off). Every device contribution is checked for a
negative or non-finite value, the kit's trap with a fully-on device: none was found.

The white level at 1 MHz is replayed in the model as three seeded gaussian `trrandom` current
sources, lin A and the limiter on V1 and lin B on V2. Each holds its draw for 20 ns, so
σ = sqrt(S / (2 × 20 ns)), which is S over the 25 MHz band of the held sequence. The seed is the
header's (`.option seed=1`), so a record repeats exactly.

## 2. Block parameters

The records in this document use the parameters in the next table, printed by the `blocks`
bench at tt, 27 C at the start of `make long` (`make long` on the sources of commit 8b86aa9
with the noise label of `presco/records.py` that followed it, the six drawn cells extracted,
`build/blocks/tt.log`). They come from the core's describing function
at the model's own limit cycle, as in the model bench (`doc/datasheet.md`, section 6).

| parameter | value |
|---|---|
| G | 12.522 uS |
| Gh | 28.608 uS |
| vL | 110.65 mV |
| C1 | 2.2966 pF |
| C2 | 1.6514 pF |
| C12 | 745.1 fF |
| C21 | −46.4 fF |

## 3. Long record

All figures of the next table come from the model, `make long` at tt, 27 C (run folder
`build/records/spec/long/tt`, records in `doc/records/long.csv`).

| quantity | step 5 ns | step 2.5 ns |
|---|---|---|
| periods | 10 000 | 10 000 |
| mean period | 989.246 ns | 989.007 ns |
| rms period spread | 2.98 ps | 0.96 ps |
| rms cycle-to-cycle | 3.64 ps | 1.80 ps |
| V1 peak about VREFF | 158.8 mV | |
| V1 − V2 peak | 106.8 mV | |
| 2nd harmonic | −157 dBc | |
| 3rd harmonic | −27.3 dBc | |
| 4th harmonic | −163 dBc | |
| 5th harmonic | −50.3 dBc | |
| ngspice run time | 13 s | 27 s |

The period spread falls by a factor of 3.1 when the step is halved, so it is numerical, and the
noiseless model has no spread of its own. The mean period moves by 0.24 ns (0.024 %) with the
step. The even harmonics sit at the window's floor, because the model's nonlinearity is odd. The
third harmonic is 5 dB higher than with the earlier DC-slope parameters, because the limiter's
vL read from its fundamental is shorter (111 against 155 mV). The spectrum of both records is
shown in `doc/records/spectrum.png`. The model runs at 1.0109 MHz, 0.3 % above the transistors'
1.0081 MHz at tt, 27 C (osc bench, CI run of commit 8b86aa9), as the model bench finds. Its V1
peak is 158.8 mV against 158.6 mV on the transistors.

## 4. Noise densities

The next table gives each OTA's output noise current from `.noise` at tt, 27 C on the extracted OTA
cells (run folder `build/records/spec/jitter/tt`, records in `doc/records/jitter.csv`). The corner is where
the density squared is twice its value at 1 MHz.

| OTA | node | at 1 MHz | at 1 kHz | flicker corner |
|---|---|---|---|---|
| lin A | V1 | 1.032 pA/√Hz | 3.96 pA/√Hz | 9.8 kHz |
| lin B | V2 | 1.032 pA/√Hz | 3.96 pA/√Hz | 9.8 kHz |
| limiter | V1 | 1.038 pA/√Hz | 6.75 pA/√Hz | 26.1 kHz |

The linear OTAs' white level is about five times 4kT·G, as expected for a degenerated pair with
mirror loads and the tail's and mirror's own noise. lin A and lin B have the same bias and
terminals, so their densities agree. The replayed sources are 5.16 nA (lin A, lin B) and
5.19 nA (limiter) rms.

## 5. Period jitter estimate

The next table gives the period jitter over the noisy long record (`doc/records/jitter.csv`).
It is an estimate from `.noise` densities replayed in the model, not a transient noise result,
because ngspice's devices are silent in a transient.

| quantity | value |
|---|---|
| periods | 10 000 |
| mean period | 989.08 ns |
| rms period jitter (estimate) | 684 ps (692 ppm) |
| rms cycle-to-cycle jitter (estimate) | 961 ps |
| noiseless spread, same step | 3.0 ps |
| run time, `.noise` (three outputs) | 100 s |
| run time, noisy record | 23 s |

The cycle-to-cycle figure is 1.40 times the period jitter, as white noise gives. With 10 000
periods, the statistical uncertainty of the rms figure is about 0.7 %.

## 6. Limits of the estimate

Flicker noise is not replayed: each source is white at its 1 MHz level. Below the 10-26 kHz
corners the OTAs' current noise moves V1's mean and so the frequency, which shows as wander
over many periods and is not in the period jitter above. The model holds neither that
offset-to-frequency path nor the MOS capacitors' C-V, so flicker would need the transistor
circuit. The limiter's noise is taken at balance (V1 = V2), although its tail is steered over
the cycle, and VREFF's own noise is left out as common to the whole core.

## 7. Running

`make long` runs the benches `long` and `jitter` of `signoff/records/presco_records.toml` at tt
and copies their records and the spectrum into `doc/records/`. The block parameters are read
from `build/blocks/tt.log`, which the `blocks` bench writes first on every run (printed `g_us`,
`gh_us`, `vl_mv`, `c1_pf`, `c2_pf`, `c12_ff`, `c21_ff` lines). Any failed simulation, missing
parameter or unreadable file stops the run, writes a `failed` line into the record and makes
`make long` exit non-zero. The whole target took 4 minutes on two cores.
