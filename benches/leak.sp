SIMREL leak: leakage of the ramp node and the summing node against voltage, simrel_core at DC
* The ramp node is CA with its switches, the comparator's gate and the ramp net, driven at the idac port
* (sel high, reset open); CB is held in reset. The summing node and vth are forced to vref with the
* preset open, so the current of Vsum is what leaks into the integrator between updates.

Vsup  vdd 0 {vdd}
Vr    vref 0 0.6
Ibc   vdd ibc 0.5u
Ibo   vdd ibo 0.25u
Vid   idac 0 0.3
Xc    vdd 0 idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp simrel_core
Vsel  sel 0 {vdd}
Vselb selb 0 0
Vrsta rsta 0 0
Vrstb rstb 0 {vdd}
Vs1   s1 0 0
Vs2   s2 0 {vdd}
Vpre  pre 0 0
Vsum  xc.sum 0 0.6
Vvth  xc.vth 0 0.6
Ccl   cmp 0 20f

.control
* currents out of each node, pA
dc Vid 0 0.8 0.1
let ramp_pa = -i(Vid)*1e12
print v(idac) ramp_pa
meas dc leak_ramp_0v3_pa find ramp_pa at=0.3
meas dc leak_ramp_0v6_pa find ramp_pa at=0.6
dc Vsum 0.5 0.7 0.05
let sum_pa = -i(Vsum)*1e12
print v(xc.sum) sum_pa
meas dc leak_sum_pa find sum_pa at=0.6
.endc
.end
