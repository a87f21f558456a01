SIMREL powerup: en tied to vdd, the supply rising from 0 V; the clock must start (no lock-up)
* en follows the supply through 1 k, so only the latch's power-on hold gives the circuit its en-low state.
.param code = 254
.param tramp = 20u
.param tnom = {1/(code*520)}
.param tstop = {tramp + 24*tnom}
.include benches/frame.inc
Vsup vdd 0 pwl(0 0 {tramp} {vdd})
Ven ens 0 pwl(0 0 {tramp} {vdd})
.save v(phi1) v(phi2) v(en) v(vdd) v(ncode)
* reltol 3e-4 in place of the configuration's 1e-4: this bench's rows count edges and periods, and
* its first edge moves by under 0.001 of a period, with a quarter fewer timepoints (design notes,
* "Simulation cost", attempt 6)
.options reltol=3e-4
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerup.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode)
.endc
.end
