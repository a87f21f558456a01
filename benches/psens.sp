SIMREL psens: supply sensitivity at code 254, one run whose supply steps up once
* The supply steps once, from max(1.08, vdd - 0.06) after 36 nominal periods to min(1.32, vdd + 0.06)
* for 32 more: 20 periods to settle and 10 measured at the low level, 16 and 10 at the high one, with
* the edges that oscmeas.py needs there even 12% below nominal.
.param code = 254
.param ten = 2u
.param tnom = {1/(code*520)}
.param vcorner = {vdd}
.param vlo = {max(1.08, vcorner - 0.06)}
.param vhi = {min(1.32, vcorner + 0.06)}
.param tstep = {ten + 36*tnom}
.param tstop = {tstep + 5u + 32*tnom}
.include benches/frame.inc
Vsup vdd 0 pwl(0 {vlo} {tstep} {vlo} {tstep + 5u} {vhi})
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vlo})
.save v(phi1) v(phi2) v(en) v(vdd) v(ncode) v(xdut.xcore.vth)
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata psens.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode) v(xdut.xcore.vth)
.endc
.end
