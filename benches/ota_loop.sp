SIMREL ota_loop: loop gain of the integrator OTA inside simrel_core
* Measured in the preset with s1 closed, the only state with a DC operating point for .ac. The feedback
* factor is 1 here against about 0.7 in a transfer, so the phase margin is a lower bound.

Vsup vdd 0 {vdd}
Vr vref 0 dc 0.6 ac 1
Ibc vdd ibc 0.5u
Ibo vdd ibo 0.25u
* idac: the code-254 current into CA, which is held in reset
Iid vdd idac 1.585u
Xc vdd 0 idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp simrel_core
Rsel  sel  vdd 1k
Rselb selb 0   1k
Rrsa  rsta vdd 1k
Rrsb  rstb vdd 1k
Rs1   s1   vdd 1k
Rs2   s2   0   1k
Rpre  pre  vdd 1k
Ccl cmp 0 20f

.control
ac dec 40 1 100Meg
let h = v(xc.vth) / v(vref)
let t = h / (1 - h)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fu when tmag=1 fall=1
if fu > 0
  meas ac phu find tph at=fu
  let pm_deg = 180 + phu
  let ugf_khz = fu / 1e3
  let dc_gain_db = 20 * log10(tmag[0])
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "ota_loop: the loop gain never crosses unity: no figure"
end
.endc
.end
