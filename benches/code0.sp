SIMREL code0: the whole circuit at code 0 for 1 ms after en
* The DAC gives no current, so the ramp never reaches vth and the latch keeps its first state.
.param code = 0
.param ten = 2u
.param tstop = 1m
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
.save v(phi1) v(phi2) v(en) i(Vsup) v(xdut.xcore.ramp) v(xdut.xcore.vth)
.tran 10n {tstop} 0 1u

* phase levels and supply current over the last 0.9 ms
.meas tran phi1_min_v min v(phi1) from=100u to={tstop}
.meas tran phi1_max_v max v(phi1) from=100u to={tstop}
.meas tran phi2_max_v max v(phi2) from=100u to={tstop}
.meas tran ramp_max_v max v(xdut.xcore.ramp) from=100u to={tstop}
.meas tran vth_v avg v(xdut.xcore.vth) from=900u to={tstop}
.meas tran idd_ua avg par('-i(Vsup)*1e6') from=100u to={tstop}
.end
