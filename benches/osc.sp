SIMREL osc: the whole circuit at one code, 16 periods to settle, then 10 measured
* Rows: f254, f254_mismatch, func_typ, nonoverlap, idd254. The run writes phi1, phi2, en, vdd and the
* supply current to osc.dat; benches/oscmeas.py osc measures 10 whole periods after the first 16,
* the dead times there, the supply current over those periods and the shortest phase pulse (R2).
* The run lasts 31 nominal periods, so that 27 edges come even 12% below nominal (a slow corner).
.param code = 254
.param ten = 2u
.param tnom = {1/(code*520)}
.param tstop = {ten + 31*tnom}
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
.save v(phi1) v(phi2) v(en) v(vdd) v(ncode) i(Vsup)
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata osc.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode) i(Vsup)
.endc
.end
