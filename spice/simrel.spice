* simrel: SIMREL top level, a digitally controlled relaxation oscillator, f = N x 0.52 kHz.
* Not a sign-off cell: the benches include this file; its blocks are the cells simrel_dac, simrel_core
* and simrel_latch.
*
* vdd, vss  supply, 1.08 to 1.32 V
* iref      1 uA sunk into an NMOS diode to vss; the pin sits near an NMOS Vgs, so a reference's finite
*           output impedance to vss adds a current that does not move with vdd
* vref      0.6 V reference (a buffer's output; the bench drives it through 2 k with 2 pF)
* b7 .. b0  static code N, b7 the MSB
* en        high runs; low stops: both phases low, caps reset, integrator preset
* phi1 phi2 non-overlapping phases to the charge pump's switch gates; phi1 high while CA charges
.subckt simrel vdd vss iref vref b7 b6 b5 b4 b3 b2 b1 b0 en phi1 phi2
Xdac   vdd vss iref b7 b6 b5 b4 b3 b2 b1 b0 idac ibc ibo ibl simrel_dac
Xcore  vdd vss idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp simrel_core
Xlatch vdd vss en cmp ibl sel selb rsta rstb s1 s2 pre phi1 phi2 simrel_latch
* The nets between blocks carry their estimated wire loads (20 fF) in the block that drives them; the
* drawn core's netlist is extracted, so its output route to the latch is estimated here.
XWcmp cmp vss cparasitic c=20f
.ends simrel
