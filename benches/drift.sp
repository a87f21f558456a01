SIMREL drift: the whole circuit at code 182, at 0, 27 and 70 C in one run
* Each temperature: 12 periods to settle from en and 5 measured.
* benches/oscmeas.py drift prints the box-method drift, (f_max - f_min) / f(27 C) / 70 C, and the three
* frequencies.
.param code = 182
.param ten = 2u
.param tnom = {1/(code*520)}
.param tstop = {ten + 21*tnom}
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
.save v(phi1) v(phi2) v(en) v(vdd) v(ncode)
.tran 10n {tstop} 0 40n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=0
run
wrdata drift_0.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode)
destroy all
option temp=27
run
wrdata drift_27.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode)
destroy all
option temp=70
run
wrdata drift_70.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode)
.endc
.end
