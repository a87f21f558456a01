SIMREL model_osc: the whole circuit at one code, a short run for the model bench
* benches/model.py writes .param code and nper (nominal periods after en) before this deck; it measures
* the same whole periods of phi2 as the model's testbench (model/tb_codes.sv) does.
.param ten = 2u
.param tnom = {1/(code*520)}
.param tstop = {ten + nper*tnom}
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
.save v(phi1) v(phi2) v(en) v(vdd) v(ncode)
.tran 10n {tstop} 0 40n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_osc.dat v(phi1) v(phi2) v(en) v(vdd) v(ncode)
.endc
.end
