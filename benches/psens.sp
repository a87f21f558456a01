SIMREL psens: supply sensitivity at code 254, one run whose supply steps up once
* The supply is max(1.08, vdd - 0.06) for 48 nominal periods (20 to settle from en, 20 measured, and a margin
* for a slow corner), then rises over 5 us to min(1.32, vdd + 0.06) for 39 more (12 to re-settle from the
* step, 20 measured). benches/oscmeas.py psens prints the sensitivity, the
* bench's resolution (the two halves of the low window, at one supply, in the same %/V: R9) and the
* mean vth in each window (the settled threshold's move with the supply, R4).
.param code = 254
.param ten = 2u
.param tnom = {1/(code*520)}
.param vcorner = {vdd}
.param vlo = {max(1.08, vcorner - 0.06)}
.param vhi = {min(1.32, vcorner + 0.06)}
.param tstep = {ten + 48*tnom}
.param tstop = {tstep + 5u + 39*tnom}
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
