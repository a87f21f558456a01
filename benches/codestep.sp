SIMREL codestep: the code steps from 127 to 128 while running, with b7 10 ns after b6 to b0
* The frame ties the pins to code 127 through 1 k; two switches of 1 ohm then pull b6 to b0 low at
* tstep and b7 high 10 ns later.
.param code = 127
.param ten = 2u
.param tnom = {1/(code*520)}
.param tstep = {ten + 10.25*tnom}
.param skew = 10n
.param tstop = {tstep + 12*tnom}
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})

* code step
.model swpin sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vlow  clow  0 pwl(0 0 {tstep} 0 {tstep+1n} 1)
Vhigh chigh 0 pwl(0 0 {tstep+skew} 0 {tstep+skew+1n} 1)
S6 b6 0 clow 0 swpin
S5 b5 0 clow 0 swpin
S4 b4 0 clow 0 swpin
S3 b3 0 clow 0 swpin
S2 b2 0 clow 0 swpin
S1 b1 0 clow 0 swpin
S0 b0 0 clow 0 swpin
S7 vdd b7 chigh 0 swpin

.save v(phi1) v(phi2) v(en) v(vdd) v(b0) v(b7)
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata codestep.dat v(phi1) v(phi2) v(en) v(vdd) v(b0) v(b7)
.endc
.end
