SIMREL osc: the whole circuit at one code, 8 periods to settle, then 5 measured
* The run lasts 16 nominal periods, so the 14 edges that oscmeas.py needs come even 12% below nominal.
.param code = 254
.param ten = 2u
.param tnom = {1/(code*520)}
.param tstop = {ten + 16*tnom}
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
.save v(phi1) v(phi2) v(en) v(vdd) v(ncode) i(Vsup)
* reltol 3e-4 in place of the configuration's 1e-4: this bench's rows hold the frequency to
* percents and the dead time to 5 ns, and its figures move by at most 8 ppm of frequency and 0.034 ns
* of dead time, with a quarter fewer timepoints (design notes, "Simulation cost", attempt 6)
.options reltol=3e-4
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata osc.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode) i(Vsup)
.endc
.end
