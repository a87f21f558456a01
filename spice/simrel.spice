* simrel: digitally controlled relaxation oscillator, f = N x 0.52 kHz
.subckt simrel vdd vss iref vref b7 b6 b5 b4 b3 b2 b1 b0 en phi1 phi2
Xdac   vdd vss iref b7 b6 b5 b4 b3 b2 b1 b0 idac ibc ibo ibl simrel_dac
Xcore  vdd vss idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp simrel_core
Xlatch vdd vss en cmp ibl sel selb rsta rstb s1 s2 pre phi1 phi2 simrel_latch
.ends simrel
