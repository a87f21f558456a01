SIMREL startup: the whole circuit from en, at least 80 periods
.param code = 254
.param ten = 2u
.param tnom = {1/(code*520)}
.param tstop = {ten + 84*tnom}
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
.save v(phi1) v(phi2) v(en) v(vdd) v(ncode) v(xdut.xcore.vth)
* reltol 3e-4 in place of the configuration's 1e-4: this bench's rows judge periods to 1% and the
* first edge against 3 periods, and its figures move by under 1e-4 of a period and 8 ppm of frequency,
* with a quarter fewer timepoints; 5e-4 and 1e-3 stopped at ss_cold, code 254 with "timestep too
* small" (design notes, F6 and "Simulation cost", attempt 6)
.options reltol=3e-4
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode) v(xdut.xcore.vth)
.endc
.end
