* simrel_core: error-feedback core, timing caps, comparator and integrator
.subckt simrel_core vdd vss idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp
Xtcap vdd vss idac ramp p ca cb sel selb rsta rstb s1 s1b simrel_tcap
Xcmp  vdd vss ramp vth ibc cmp simrel_cmp
Xsci  vdd vss vref sum vth s1 s1b s2 pre p q simrel_sci
Xota  vdd vss vref sum ibo vth simrel_ota
.ends simrel_core
