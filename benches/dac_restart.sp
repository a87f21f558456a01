SIMREL dac_restart: the whole circuit started from the reference's second DC state, en high
* .ic holds vbp at vdd - 0.295 V (0.905 V at 1.2 V, so the units see the same low Vsg at every
* supply) and ibo at 0.20 V for the initial operating point, and lets them go at t = 0; the clock
* must start from there.
.param code = 182
.param tnom = {1/(code*520)}
.param tstop = {8*tnom}
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 {vdd}
.ic v(xdut.xdac.vbp)={vdd-0.295} v(xdut.ibo)=0.2
.save v(phi1) v(phi2) v(vdd) v(ncode) v(xdut.xdac.vbp)
.tran 10n {tstop} 0 40n
.control
run
let vhalf = v(vdd)[0]/2
let tn = 1/(v(ncode)[0]*520)
meas tran vbp_start_v find v(xdut.xdac.vbp) at=10n
meas tran edge1 when v(phi2)=$&vhalf rise=1
meas tran edge2 when v(phi2)=$&vhalf rise=2
meas tran edge3 when v(phi2)=$&vhalf rise=3
let first_edge_us = edge1*1e6
let first_edge_periods = edge1/tn
let second_edge_us = edge2*1e6
let third_edge_us = edge3*1e6
let period3_us = (edge3 - edge2)*1e6
echo "vbp_start_v = $&vbp_start_v"
echo "first_edge_us = $&first_edge_us"
echo "first_edge_periods = $&first_edge_periods"
echo "second_edge_us = $&second_edge_us"
echo "third_edge_us = $&third_edge_us"
echo "period3_us = $&period3_us"
.endc
.end
