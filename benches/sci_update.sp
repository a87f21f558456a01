simrel sci_update: integrator updates inside simrel_core, sign and size, with settling; CB is loaded from a source, so no ramp step and no charge shared at a flip
* CB is loaded through the idac port while sel is low, then held; CA follows the same source whenever sel
* is high, so the comparator's input never steps by 0.6 V here. doc/design-notes.md lists the sequence
* and the figures. The tight tolerances below move no figure by more than 0.1% when made ten times tighter.

Vdd   vdd 0 {vdd}
Vss   vss 0 0
* reference and bias
Vr    vr0 0 0.6
Rr    vr0 vref 2k
Cr    vref 0 2p
Ibc   vdd ibc 0.5u
Ibo   vdd ibo 0.25u
* CB's loading source: vref + 10 mV, vref - 10 mV, vref + 10 mV, into idac through 10 k
Vh    hs 0 pwl(0 0.61 23.5u 0.61 23.505u 0.59 46.5u 0.59 46.505u 0.61)
Rh    hs idac 10k
* controls: 0 / vdd, 5 ns edges, through 1 k
Vpre  pres 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
Rpre  pres pre 1k
Vs2   s2s 0 pwl(0 {vdd} 8u {vdd} 8.005u 0 23.1u 0 23.105u {vdd} 31u {vdd} 31.005u 0 46.1u 0 46.105u {vdd}
+ 54u {vdd} 54.005u 0 55.1u 0 55.105u {vdd})
Rs2   s2s s2 1k
Vs1   s1s 0 pwl(0 0 8.05u 0 8.055u {vdd} 23.05u {vdd} 23.055u 0 31.05u 0 31.055u {vdd} 46.05u {vdd} 46.055u 0
+ 54.05u 0 54.055u {vdd} 55.05u {vdd} 55.055u 0)
Rs1   s1s s1 1k
* sel low while CB is loaded (0 to 0.5 us: CB starts at the source level; 24 to 29 us, 47 to 52 us);
* selb its complement
Vsel  sels 0 pwl(0 0 0.5u 0 0.505u {vdd} 24u {vdd} 24.005u 0 29u 0 29.005u {vdd}
+ 47u {vdd} 47.005u 0 52u 0 52.005u {vdd})
Rsel  sels sel 1k
Vselb selbs 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 24u 0 24.005u {vdd} 29u {vdd} 29.005u 0
+ 47u 0 47.005u {vdd} 52u {vdd} 52.005u 0)
Rselb selbs selb 1k
Vrsta rstas 0 pwl(0 {vdd} 0.4u {vdd} 0.405u 0)
Rrsta rstas rsta 1k
Vrstb rstbs 0 0
Rrstb rstbs rstb 1k
Xc    vdd vss idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp simrel_core
Ccmp  cmp 0 20f
* a defined start: the preset holds vth and the summing node at vref, CB charges from the 0.61 V source,
* s2 holds P at vref. With the tight tolerances below, the operating point at ss_cold on the
* extracted core otherwise fails gmin and source stepping and converges only by ngspice's transient
* fallback; these guesses change no node's solution (vth 0.599955 V either way).
.nodeset v(xc.vth)=0.6 v(xc.sum)=0.6 v(xc.p)=0.6 v(xc.cb)=0.61 v(idac)=0.61 v(xc.ramp)=0.61

.options reltol=1e-6 vntol=1e-8 abstol=1e-15 chgtol=1e-17
.save v(xc.vth) v(xc.cb) v(vref) v(xc.sum)
.control
tran 2n 68u 0 5n
* every measured value starts at -99 (no node here goes below -1 V), so a failed measure is seen and
* its figures are not printed
let vth0 = -99
let dh = -99
let vr = -99
let vth_s1end = -99
let vth1 = -99
let v1us = -99
let v500 = -99
let vth20 = -99
let dh2 = -99
let vr2 = -99
let vth21 = -99
let vth30 = -99
let dh3 = -99
let vr3 = -99
let vth31 = -99
* expected gain from the drawn areas (um2)
let cs_a = 2*18.25*18.25
let ci_a = 5*18.25*18.25
let ch_a = 8*28.45*28.45
let g_expected = cs_a/ci_a*ch_a/(ch_a + cs_a)
print g_expected
* update 1
meas tran vth0 find v(xc.vth) at=7.99u
meas tran dh find v(xc.cb) at=7.99u
meas tran vr find v(vref) at=7.99u
meas tran vth_s1end find v(xc.vth) at=23.04u
meas tran vth1 find v(xc.vth) at=30.99u
meas tran v1us find v(xc.vth) at=9.0525u
meas tran v500 find v(xc.vth) at=8.5525u
let ok1 = (vth0 gt -9) & (dh gt -9) & (vr gt -9) & (vth1 gt -9)
if ok1
  let dvth_mv = (vth1 - vth0)*1e3
  let dheld_mv = (dh - vr)*1e3
  let ratio = dvth_mv/(-g_expected*dheld_mv)
  print dvth_mv dheld_mv ratio
else
  echo "update 1: not measured"
end
* settling: vth within 0.1% of its step (step to the end of the s1 window), for good
let okst = (vth0 gt -9) & (vth_s1end gt -9) & (v1us gt -9) & (v500 gt -9)
if okst
  let stp = vth_s1end - vth0
  let band = 0.001*abs(stp)
  let outside = (abs(v(xc.vth) - vth_s1end) gt band) * (time gt 8.05u) * (time lt 23.04u)
  let t_last = vecmax(outside*time)
  if t_last > 8.05u
    let settle_ns = (t_last - 8.0525u)*1e9
    print settle_ns
  else
    echo "settle_ns: not measured (vth never left the band)"
  end
  let frac_1us = (v1us - vth0)/stp
  let frac_500ns = (v500 - vth0)/stp
  print frac_1us frac_500ns
else
  echo "settling: not measured"
end
* update 2
meas tran vth20 find v(xc.vth) at=30.99u
meas tran dh2 find v(xc.cb) at=30.99u
meas tran vr2 find v(vref) at=30.99u
meas tran vth21 find v(xc.vth) at=53.99u
let ok2 = (vth20 gt -9) & (dh2 gt -9) & (vr2 gt -9) & (vth21 gt -9)
if ok2
  let dvth2_mv = (vth21 - vth20)*1e3
  let dheld2_mv = (dh2 - vr2)*1e3
  let ratio2 = dvth2_mv/(-g_expected*dheld2_mv)
  let vth_preset = vth0
  print dvth2_mv dheld2_mv ratio2 vth_preset
else
  echo "update 2: not measured"
end
* settled peak: the held level that makes no update, from updates 1 and 2 (linear)
if ok1 & ok2
  let slope = (dvth_mv - dvth2_mv)/(dheld_mv - dheld2_mv)
  if slope < 0
    let vpk_offset_mv = -(dvth_mv - slope*dheld_mv)/slope
    print vpk_offset_mv
  else
    echo "vpk_offset_mv: not measured (no falling update line)"
  end
end
* update 3: held = vref + 10 mV, s1 for 1 us (the latch's T_s): the share of the full update
meas tran vth30 find v(xc.vth) at=53.99u
meas tran dh3 find v(xc.cb) at=53.99u
meas tran vr3 find v(vref) at=53.99u
meas tran vth31 find v(xc.vth) at=67.9u
let ok3 = (vth30 gt -9) & (dh3 gt -9) & (vr3 gt -9) & (vth31 gt -9)
if ok3
  let dvth_ts1u_mv = (vth31 - vth30)*1e3
  let share_ts1u = dvth_ts1u_mv/(-g_expected*(dh3 - vr3)*1e3)
  print dvth_ts1u_mv share_ts1u
else
  echo "update 3: not measured"
end
.endc
.end
