# model_agree, attempt 4: the core's describing function at the model's own limit cycle

## 1. What was built

The `model` and `blocks` benches (`presco/model.py`) keep the bias of attempt 2, taken from the
extractor's 300 us operating-point transient, and drop the DC sweeps and the C-V tables. In
their place the held core (lin A, lin B, the limiter, both presco_mcap, both wire loads, the
comparator and its clock load, bias held at the loop's values) is driven on V1 and V2 by
sinusoids at the model's own fundamentals, relative phase and frequency. Every pin that sits on
a core node has its own ammeter, and the fundamental of each current over the second of two
periods is fitted against that element's own input.

The element currents map onto the model's equations (`model/presco_vdp.va`) as follows.

| element | current into its node | model parameter |
|---|---|---|
| lin A, at V1 | -Y_A V1 | Re(Y_A) is G_A, Im(Y_A) / w adds to C1 |
| lin B, at V2 | Y_B (V1 - V2) | Re(Y_B) is G_B, Im(Y_B) / w adds to C2 and C21 |
| limiter, at V1 | Y_N (V1 - V2) | Re(Y_N) gives Gh and vL, Im(Y_N) / w takes from C1 and C12 |
| loads at V1 (mcap, wire, comparator, lin B input) | -j w (k11 V1 - k12 V2) | k11 adds to C1, k12 to C12 |
| loads at V2 (mcap, wire, comparator, limiter input) | -j w (k22 V2 - k21 V1) | k22 adds to C2, k21 to C21 |

The model's single G is the geometric mean of G_A and G_B, which keeps the linear frequency.
They differ by 0.7 % at tt, 0.3 % at ss_cold and 2.0 % at ff_hot. A second drive at 0.8 of the
amplitudes runs beside the first, and Gh and vL follow from the limiter's fundamental at the two
amplitudes of V1 - V2, Re(Y_N) = Gh (1 - 3A^2 / (16 vL^2)). The load coefficients come in pairs
from one complex current each, which is possible because V2 lags V1 by about 43 degrees.

The first drive is the design's swing (V1 160 mV, V2 120 mV, 0.72 rad lag, 1 MHz). The describing
function and the model then alternate in four passes. The bench prints how far the last pass
moved f, V1 and V2 and voids its figures above 0.1 %. It also prints the sum of the element
currents at each node (the residual of the fixed point) as a share of w C |V| at that node, and
voids its figures above 2 %. The sum of the ammeters is checked against the drive's own current
to 0.1 %, so a pin left unread stops the bench.

## 2. Result

`signoff sim signoff/presco.toml model --corner C --samples 0` on the sources of commit c21fb53
(schematic with the extracted extractor; model against the whole circuit of `benches/osc.sp`):

| corner | model f (MHz) | transistor f (MHz) | freq_err_pct | model V1 (mV) | transistor V1 (mV) | model V1-V2 (mV) | transistor V1-V2 (mV) | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 1.01023 | 1.00809 | 0.213 | 158.98 | 159.09 | 107.23 | 109.54 | 132 s |
| ss_cold | 0.98308 | 0.98121 | 0.191 | 137.90 | 138.00 | 93.66 | 95.72 | 118 s |
| ff_hot | 0.99321 | 0.99387 | 0.067 | 153.23 | 152.12 | 102.27 | 103.87 | 110 s |

The convergence figures of the same runs are given below.

| corner | residual V1 (%) | residual V2 (%) | last pass, f (%) | last pass, V1 (%) | last pass, V2 (%) |
|---|---|---|---|---|---|
| tt | 1.25 | 0.34 | 0.0006 | 0.0008 | 0.0005 |
| ss_cold | 1.17 | 0.13 | 0.0021 | 0.0061 | 0.0077 |
| ff_hot | 1.39 | 0.98 | 0.0007 | 0.0004 | 0.00003 |

The passes settle in two to three steps, and the fourth moves f by less than 0.003 %. At tt the
residual at V1 is -0.16 uS of conductance and 14 fF of capacitance, so it lies mostly in the
real part, where the model's harmonics meet the limiter's cubic. The run time of the `model`
bench is that of the whole-circuit deck beside it (107-128 s), since bias and passes take about
70 s.

The parameters of the same runs are listed below.

| corner | g (uS) | g_a / g_b (uS) | gh (uS) | vl (mV) | c1 (pF) | c2 (pF) | c12 (fF) | c21 (fF) | eps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.587 | 12.629 / 12.544 | 28.886 | 111.17 | 2.2705 | 1.6960 | 693.5 | -31.0 | 0.295 |
| ss_cold | 11.806 | 11.822 / 11.791 | 26.998 | 95.44 | 2.1945 | 1.6226 | 685.7 | -48.1 | 0.287 |
| ff_hot | 12.785 | 12.912 / 12.659 | 28.568 | 119.18 | 2.3255 | 1.7894 | 673.7 | 2.9 | 0.234 |

Against attempt 2 at tt, G is 2.3 % lower and C1 4.4 % higher, as the scratch checks of attempt 3
predicted. Gh is now the intercept of the limiter's fundamental in A^2 rather than its DC slope,
so it reads higher (28.89 against 26.37 uS) with a shorter vL (111 against 155 mV).

## 3. Block rows and the planted fault

The definitions of G, Gh, C1 and C2 change, so the four block windows move to the new tt values
with their width of 10 % each side, rounded inward: blocks_g 11.33-13.84 uS, blocks_gh
26.00-31.77 uS, blocks_c1 2.044-2.497 pF and blocks_c2 1.527-1.865 pF. The corner values above
lie inside them. `signoff sim signoff/presco.toml blocks --corner tt --samples 0` took 65 s on
commit c21fb53 (bias 28 s, four passes of two 7-9 s driven runs).

The planted fault `tests/faults/mcap_unit_missing.patch` was applied with `patch -p1` to a scratch
copy of these sources and the same blocks command run at tt (65 s): C1 fell to 1.907 pF and C2 to
1.349 pF, so blocks_c1 and blocks_c2 both failed, with the passes settled (0.024 % last move) and
the residual at 1.18 %. Only tt was run with the fault.

The sweep's point bench, which `make sweep` runs at every corner and temperature, ran once on the
same commit (`signoff sim signoff/records/presco_records.toml sweep --corner ss_cold --samples 0
--at temp=85`, 71 s): model 0.97850 MHz, residual 0.92 % at V1, last pass 0.0034 %. The whole
sweep, the long records and the jitter estimate were not rerun with the new parameters.
