SIMREL jitter: period jitter at code 254, an estimate from .noise of the comparator, the integrator and the DAC
* ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an
* estimate from .noise at the blocks' operating points. doc/design-notes.md derives the sum.
.param vrefv = 0.6
* 1 Tohm from every node: on the extracted core at ss_cold the operating point does not converge without it
.options rshunt=1e12
.param code = 254
.param tper = {1/(code*520)}
.param ts1 = 0.74u
.csparam tper = {tper}
.csparam vrefv = {vrefv}

Vsup vdd 0 {vdd}
Bt tk 0 v=temper+273.15
Ibc vdd ibc 0.5u
Ibo vdd ibo 0.25u
Vr vref 0 {vrefv}

* core held static: CA on the comparator, CB in reset, s2 and the preset on
Xc vdd 0 idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp simrel_core
Vsel sel 0 {vdd}
Vselb selb 0 0
Vrsta rsta 0 0
Vrstb rstb 0 {vdd}
Vs1 s1 0 0
Vs2 s2 0 {vdd}
Vpre pre 0 {vdd}
Ccl cmp 0 20f

* comparator at its trip point: DC feedback through 1 GH, open above 1 Hz; noise input through 1 F
Bsv sv 0 v=0.6 + 0.01*({vdd}/2 - v(cmp))
Lsv sv idac 1G
Cin idac vin 1
Vin vin 0 dc 0 ac 1

* second core for the transfer: CB loaded to vref + 10 mV, then one update of length ts1
Xg vdd 0 gidac vref gibc gibo gsel gselb 0 0 gs1 gs2 gpre gcmp simrel_core
Igbc vdd gibc 0.5u
Igbo vdd gibo 0.25u
Vgh gh 0 0.61
Rgh gh gidac 10k
Vgsel gsel 0 pwl(0 0 1u 0 1.005u {vdd})
Vgselb gselb 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vgpre gpre 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
Vgs2 gs2 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 {5.05u + ts1} 0 {5.055u + ts1} {vdd})
Vgs1 gs1 0 pwl(0 0 5.025u 0 5.03u {vdd} {5.025u + ts1} {vdd} {5.03u + ts1} 0)
Cgcmp gcmp 0 20f

* DAC at the code, its output held at the ramp's mean; the noiseless CCVS reads its current
Iref vdd iref 1u
Rref vdd iref 2G
Cref iref 0 1p
Xdac vdd 0 iref b7 b6 b5 b4 b3 b2 b1 b0 dout dibc dibo dibl simrel_dac
Vb7 b7 0 {vdd}
Vb6 b6 0 {vdd}
Vb5 b5 0 {vdd}
Vb4 b4 0 {vdd}
Vb3 b3 0 {vdd}
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 0
Vdout dout 0 0.3
Vdbc dibc 0 0.5
Vdbo dibo 0 0.5
Vdbl dibl 0 0.5
Hdac dnoise 0 Vdout 1

.control
* values kept in variables: each analysis makes a new plot
op
let tmp = v(tk)
set tkel = $&tmp
let tmp = v(vdd)
set vd = $&tmp
let tmp = i(Vdout)
set idac = $&tmp

* DAC current noise, charge over one period (the first analysis: its spectrum is plot noise1)
noise v(dnoise) Vin dec 200 1 100Meg
let f = noise1.frequency
let window = (sin(pi*f*tper)/(pi*f))^2
let q2 = mean(noise1.onoise_spectrum^2 * window * f) * length(f) * ln(10) / 200
let tmp = sqrt(q2)
set q_dac = $&tmp

* comparator with the OTA's noise on vth, input-referred
noise v(cmp) Vin dec 20 10 1G
let gain_lf = abs(noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0])
let tmp = onoise_total / gain_lf
set v_cmp = $&tmp

* OTA noise on vth alone, as it holds
noise v(xc.vth) Vin dec 20 10 1G
let tmp = onoise_total
set v_hold = $&tmp

* Cs in s2: the noise left on it when s2 opens
noise v(xc.p, xc.q) Vin dec 20 10 1G
let tmp = onoise_total
set v_cs = $&tmp

* transfer: vth noise at the end of s1, the preset still closed for a DC path
alter Vs1 dc = $vd
alter Vs2 dc = 0
noise v(xc.vth) Vin dec 20 10 1G
let tmp = onoise_total
set w_s1 = $&tmp

* one update of ts1 on the second core. The static core's comparator sits at its trip point, which a
* transient cannot hold (timestep too small at the first step at tt and at the s2 edge at ss_cold), so
* its preset is released first and it leaves the trip point. Only the second core is measured here.
alter Vpre dc = 0
* With the static core and the drawn DAC in the deck, the default sparse solver stops the transfer run at
* its first switch edge at ss_cold ("timestep too small"); KLU solves it, but has no noise analysis, so it
* takes over only here
option klu
tran 2n 18u 0 10n
meas tran gvth0 find v(xg.vth) at=5u
meas tran gheld find v(xg.cb) at=5u
meas tran gvth1 find v(xg.vth) at=17.9u
if (gvth0 < 0.2) | (gvth1 < 0.2) | (gheld < 0.5)
  echo "transfer run: no G_eff, so no jitter figure"
  quit 1
end
let cs_a = 2*18.25*18.25
let ci_a = 5*18.25*18.25
let ch_a = 8*28.45*28.45
let g_sizes = cs_a/ci_a*ch_a/(ch_a + cs_a)
let g_eff = -(gvth1 - gvth0)/(gheld - vrefv)
let share = g_eff/g_sizes

* period variance in volts: 2 v_cmp^2 + 2 w^2 / G_eff, w^2 = w_s1^2 + G_eff^2 v_cs^2
let w2 = $w_s1^2 + g_eff^2 * $v_cs^2
let var = 2 * $v_cmp^2 + 2 * w2 / g_eff
let period_jitter_pct = 100 * sqrt(var) / (2 * vrefv)
let dac_jitter_pct = 100 * $q_dac / ($idac * tper)
let reset_jitter_pct = 100 * sqrt(2 * 1.380649e-23 * $tkel / 10e-12) / (2 * vrefv)
let total_jitter_pct = sqrt(period_jitter_pct^2 + dac_jitter_pct^2 + reset_jitter_pct^2)
let v_cmp_uv = $v_cmp * 1e6
let v_hold_uv = $v_hold * 1e6
let v_cs_uv = $v_cs * 1e6
let w_s1_uv = $w_s1 * 1e6
let idac_ua = $idac * 1e6
echo "v_cmp_uv = $&v_cmp_uv"
echo "v_hold_uv = $&v_hold_uv"
echo "v_cs_uv = $&v_cs_uv"
echo "w_s1_uv = $&w_s1_uv"
echo "g_sizes = $&g_sizes"
echo "g_eff = $&g_eff"
echo "g_share = $&share"
echo "idac_ua = $&idac_ua"
echo "period_jitter_pct = $&period_jitter_pct"
echo "dac_jitter_pct = $&dac_jitter_pct"
echo "reset_jitter_pct = $&reset_jitter_pct"
echo "total_jitter_pct = $&total_jitter_pct"
.endc
.end
