SIMREL model_core: simrel_core and simrel_latch with the loop opened at the latch's input
* The model's block run for C_T, G_eff, V_os and the delays (benches/model.py writes the .param lines
* iramp, ibc, ibo, ibl, da, db and tstop, and the header and netlist, before this deck).
* An ideal current iramp (the DAC's current at code 182) charges the timing caps. The latch's input is
* not the core's comparator but a comparator on the ramp against vref + da while CA charges and vref + db
* while CB charges, so the held peaks alternate between two known levels and each update of vth can be
* read against its peak. The core's own comparator still sees the ramp and vth (its delay is measured
* from its output) and kicks vth as in the loop; the ramp net steps 0.6 V at each flip, as in the loop.

Vsup  vdd 0 {vdd}
* reference and biases as the top level has them (vref through 2 k into 2 pF; the DAC's bias legs)
Vvr   vrs 0 0.6
Rvr   vrs vref 2k
Cvr   vref 0 2p
Ibc   vdd ibc {ibc}
Ibo   vdd ibo {ibo}
Ibl   vdd ibl {ibl}
Iramp vdd idac {iramp}
Ven   ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
Ren   ens en 1k

Xc    vdd 0 idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmpc simrel_core
Ccmp  cmpc 0 20f
Xl    vdd 0 en cmpl ibl sel selb rsta rstb s1 s2 pre phi1 phi2 simrel_latch

* the latch's comparator: smooth in sel (the level changes while the new cap is near 0 V) and in the
* ramp (2 mV, some 20 ns of the ramp at code 182), through 1 k as a logic output. With 0.5 mV the
* transient stopped at ss_cold and ff_hot with "timestep too small" (design notes, the model).
Bset  vset 0 V = 0.6 + {db} + ({da} - {db})*0.5*(1 + tanh((v(sel) - {vdd/2})/0.05))
Bcx   cmpx 0 V = {vdd}*0.5*(1 + tanh((v(xc.ramp) - v(vset))/2m))
Rcx   cmpx cmpl 1k

* the pump's switch gates and route on the phases, as benches/frame.inc has them
XL1a 0 phi1 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL1b 0 phi1 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL1c 0 phi1 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL1d 0 phi1 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL1e 0 phi1 0 0 sg13_lv_nmos w=0.90u l=0.13u
XL2a 0 phi2 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL2b 0 phi2 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL2c 0 phi2 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL2d 0 phi2 0 0 sg13_lv_nmos w=0.90u l=0.13u
XL2e 0 phi2 0 0 sg13_lv_nmos w=0.90u l=0.13u
XR1 phi1 0 cparasitic c=20f
XR2 phi2 0 cparasitic c=20f

.save v(en) v(xc.ramp) v(xc.vth) v(xc.p) v(sel) v(s1) v(cmpc) v(cmpx) v(phi1) v(phi2)
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_core.dat v(en) v(xc.ramp) v(xc.vth) v(xc.p) v(sel) v(s1) v(cmpc) v(cmpx) v(phi1) v(phi2)
.endc
.end
