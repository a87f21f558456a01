SIMREL startup: the whole circuit from en, at least 80 periods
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
