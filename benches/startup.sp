SIMREL startup: the whole circuit from en, at least 80 periods
* Rows: first_edge (en to the first rising edge of phi2, in nominal periods) and settle (last period
* more than 1% from the final frequency; shows the error loop stable), at codes 110 and 254. en is low
* at t = 0 (caps reset, integrator preset, first-flip flag set) and rises with a 5 ns edge; vth is
* written with the phases (R6). benches/oscmeas.py startup measures.
.param code = 254
.param ten = 2u
.param tnom = {1/(code*520)}
.param tstop = {ten + 84*tnom}
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
.save v(phi1) v(phi2) v(en) v(vdd) v(ncode) v(xdut.xcore.vth)
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode) v(xdut.xcore.vth)
.endc
.end
