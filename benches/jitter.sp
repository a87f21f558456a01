SIMREL jitter: period-jitter estimate at code 254 from .noise of the comparator and the integrator
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise at the blocks' operating points, and says so. Sources are noiseless bench
* sources, so each figure is the blocks' own noise.
*
* Each crossing j happens at vth_j + n_j: n_j is the comparator's input noise plus the OTA's noise on
* vth while it holds (white across crossings), measured together as v_cmp. Each update adds w_j to vth, which then decays by
* (1 - G) a half-period; a whole period spans two crossings, so its variance in volts is
*   2 v_cmp^2 + 2 w^2 / G,   w^2 = w_s1^2 + G^2 v_cs^2
* (the comparator's term is 2 v^2 whatever G: the loop high-passes it by (1 - z^-1) and the period
* sums two crossings; the update's term is the sum of squares of z^-1 (1 + z^-1) / (1 - (1 - G) z^-1)).
* w_s1: vth noise frozen when s1 opens (switches and OTA during the transfer); v_cs: the kT/C left on
* Cs when s2 opens, moved into Ci at the next s1. Period T = 2 C_T vref / I, slope I / C_T, so
*   period_jitter_pct = 100 sqrt(variance) / (2 vref).
* Printed apart, not in the figure: the timing caps' reset noise (kT/C_T at each ramp's start).
* The DAC's current noise is not estimated yet.
.param vrefv = 0.6

Vsup vdd 0 {vdd}
Bt tk 0 v=temper+273.15

* --- simrel_core, held static: CA steered and on the comparator (sel), CB reset, s2 on, and the
* integrator preset (pre), which puts vth at vref and gives the OTA the DC path that .noise needs ---
Ibc vdd ibc 0.5u
Ibo vdd ibo 0.25u
Vr vref 0 {vrefv}
Xc vdd 0 idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp simrel_core
Vsel sel 0 {vdd}
Vselb selb 0 0
Vrsta rsta 0 0
Vrstb rstb 0 {vdd}
Vs1 s1 0 0
Vs2 s2 0 {vdd}
Vpre pre 0 {vdd}
Ccl cmp 0 20f
* the comparator at its trip point: DC feedback from cmp into idac (and so CA, the ramp) through 1 GH,
* open above 1 Hz; the noise input through 1 F, a short above 1 Hz
Bsv sv 0 v=0.6 + 0.01*({vdd}/2 - v(cmp))
Lsv sv idac 1G
Cin idac vin 1
Vin vin 0 dc 0 ac 1

.control
* values are kept in variables: each analysis makes new plots, whose vectors the others can't see
op
let tmp = v(tk)
set tkel = $&tmp
let tmp = v(vdd)
set vd = $&tmp
let tmp = v(vref)
set vr = $&tmp
* 1. comparator with the OTA's noise on vth: output noise over the low-frequency gain
noise v(cmp) Vin dec 20 10 1G
let gain_lf = abs(noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])
let tmp = onoise_total / gain_lf
set v_cmp = $&tmp
* 2. the OTA's noise on vth alone (in the preset, a unity-gain follower as in the hold)
noise v(xc.vth) Vin dec 20 10 1G
let tmp = onoise_total
set v_hold = $&tmp
* 3. Cs in s2: noise across Cs, left on it when s2 opens
noise v(xc.xsci.p, xc.xsci.q) Vin dec 20 10 1G
let tmp = onoise_total
set v_cs = $&tmp
* 4. transfer (s1 on, s2 off): vth noise at the end of the transfer. Estimated with the preset still
* closed (the OTA has no DC path through Ci alone in .noise), so the OTA is a follower here
alter Vs1 dc = $vd
alter Vs2 dc = 0
noise v(xc.vth) Vin dec 20 10 1G
let tmp = onoise_total
set w_s1 = $&tmp
* G = Cs / Ci x C_hold / (C_hold + Cs) = 0.4 x 10 / 11 (simrel_sci: Cs 2 units, Ci 5 units; 1 pF Cs)
let g_loop = 0.4 * 10 / 11
* period jitter
let w2 = $w_s1^2 + g_loop^2 * $v_cs^2
* v_cmp already holds the OTA's noise on vth (the comparator's other input); v_hold is printed apart
let var = 2 * $v_cmp^2 + 2 * w2 / g_loop
let jit = 100 * sqrt(var) / (2 * $vr)
* C_T = 10 pF, the capacitance reset each half-period
let jit_reset = 100 * sqrt(2 * 1.380649e-23 * $tkel / 10e-12) / (2 * $vr)
let v_cmp_uv = $v_cmp * 1e6
let v_hold_uv = $v_hold * 1e6
let v_cs_uv = $v_cs * 1e6
let w_s1_uv = $w_s1 * 1e6
echo "v_cmp_uv = $&v_cmp_uv"
echo "v_hold_uv = $&v_hold_uv"
echo "v_cs_uv = $&v_cs_uv"
echo "w_s1_uv = $&w_s1_uv"
echo "g_loop = $&g_loop"
echo "period_jitter_pct = $&jit"
echo "reset_jitter_pct = $&jit_reset"
.endc
.end
