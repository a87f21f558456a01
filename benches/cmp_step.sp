simrel cmp_step: comparator delay at code 254's slope, and recovery from the flip's step to 0 V
* CA ramps from reset at code 254's current and is reset again 0.8 us after the nominal crossing, so the
* comparator's input steps from the peak to 0 V long after cmp rose, at every corner.
.param idac254=1.585u ct=10p slope={idac254/ct} t0=1u
.param tflip={t0 + 0.6/slope + 0.8u} tend={tflip + 2u}
Vdd   vdd 0 {vdd}
Vss   vss 0 0
* reference and bias
Vr    vr0 0 0.6
Rr    vr0 vref 2k
Cr    vref 0 2p
Ibc   vdd ibc 0.5u
Ibo   vdd ibo 0.25u
* DAC current at code 254, into the idac port
Idac  vdd idac {idac254}
* controls through 1 k
Vsel  sels 0 {vdd}
Rsel  sels sel 1k
Vselb selbs 0 0
Rselb selbs selb 1k
Vrsta rstas 0 PWL(0 {vdd} {t0} {vdd} {t0+5n} 0 {tflip} 0 {tflip+5n} {vdd})
Rrsta rstas rsta 1k
Vrstb rstbs 0 {vdd}
Rrstb rstbs rstb 1k
Vs1   s1s 0 0
Rs1   s1s s1 1k
Vs2   s2s 0 {vdd}
Rs2   s2s s2 1k
Vpre  pres 0 {vdd}
Rpre  pres pre 1k
Xc    vdd vss idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp simrel_core
Ccmp  cmp 0 20f
.save v(xc.ramp) v(xc.vth) v(cmp) v(vdd) i(Vdd)
.tran 1n {tend}
.control
run
let hv = 0.5*v(vdd)[0]
* each measure starts from -1 (no time is negative), so a failed one prints nothing
let tin = -1
let tout = -1
let tstp = -1
let trec = -1
let iavg = 1
meas tran tin  WHEN v(xc.ramp)=v(xc.vth) RISE=1
meas tran tout WHEN v(cmp)=hv RISE=1
meas tran tstp WHEN v(xc.ramp)=0.3 FALL=1
if tout > 0
  meas tran trec WHEN v(cmp)=hv FALL=1 FROM=$&tout
end
if tstp > 0
  meas tran iavg AVG i(Vdd) FROM=0.5u TO=$&tstp
end
if (tin > 0) & (tout > tin)
  let delay_ns = (tout - tin)*1e9
  echo "delay_ns = $&delay_ns"
else
  echo "delay_ns: not measured (no crossing, or cmp did not rise after it)"
end
if (tstp > 0) & (trec > 0)
  let recovery_ns = (trec - tstp)*1e9
  echo "recovery_ns = $&recovery_ns"
else
  echo "recovery_ns: not measured (no step, or cmp did not fall after it)"
end
if iavg < 0
  let idd_ua = -iavg*1e6 - 1.585
  echo "idd_ua = $&idd_ua"
else
  echo "idd_ua: not measured"
end
.endc
.end
