* simrel_core: error-feedback core, timing caps, comparator and integrator
.subckt simrel_core vdd vss idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp
Xtcap vdd vss idac ramp held sel selb rsta rstb simrel_tcap
Xcmp  vdd vss ramp vth ibc cmp simrel_cmp
Xsci  vdd vss held vref sum vth s1 s2 pre p q simrel_sci   ; p, q: the plates of Cs, probed by the jitter bench
Xota  vdd vss vref sum ibo vth simrel_ota
.ends simrel_core
