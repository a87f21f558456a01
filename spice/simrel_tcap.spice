* simrel_tcap: ping-pong timing capacitors CA and CB with their steering, reset and select switches.
*
* idac   DAC output current, steered into CA while sel is high and into CB while selb is high. sel is
*        the latch's state delayed by the dead time, selb its complement: the DAC output never floats,
*        and through the dead time after a flip the DAC keeps charging the cap that just stopped;
*        that extra charge only adds to the held peak, which the loop trims like comparator delay.
* ramp   the charging cap, to the comparator's inp.
* held   the cap that stopped charging (CB while sel, CA while not), to the integrator's Cs during s1.
* rsta, rstb  reset CA / CB to vss (active high); the latch releases a cap's reset before it steers
*             the DAC into it (R5), so the capacitance reset each half-period is the cap's own node.
* All controls are 0 / vdd logic from simrel_latch.
*
* C_T: f = N I_LSB / (2 C_T vref) with I_LSB = 6.24 nA and vref = 0.6 V gives C_T = 10.0 pF, counting
* what is reset each half-period: the cap_cmim units plus their own node's switch junctions and wire.
* Each cap is 8 units of 28.8 um x 28.8 um (1.244 pF each, 9.95 pF), laid out later as a 4 x 4
* common-centroid array with a ring of dummies; 9.95 pF + about 50 fF of junctions and wire = 10.0 pF.
* Bottom plates (MINUS) go to vss, so the bottom-plate parasitic is shorted and the top plate carries
* only its own small parasitic.
.subckt simrel_tcap vdd vss idac ramp held sel selb rsta rstb

* --- CA: 8 units (repeated instances: each unit draws its own mismatch, as drawn) ---
XCA1 ca vss cap_cmim w=28.8u l=28.8u
XCA2 ca vss cap_cmim w=28.8u l=28.8u
XCA3 ca vss cap_cmim w=28.8u l=28.8u
XCA4 ca vss cap_cmim w=28.8u l=28.8u
XCA5 ca vss cap_cmim w=28.8u l=28.8u
XCA6 ca vss cap_cmim w=28.8u l=28.8u
XCA7 ca vss cap_cmim w=28.8u l=28.8u
XCA8 ca vss cap_cmim w=28.8u l=28.8u
* --- CB: 8 units ---
XCB1 cb vss cap_cmim w=28.8u l=28.8u
XCB2 cb vss cap_cmim w=28.8u l=28.8u
XCB3 cb vss cap_cmim w=28.8u l=28.8u
XCB4 cb vss cap_cmim w=28.8u l=28.8u
XCB5 cb vss cap_cmim w=28.8u l=28.8u
XCB6 cb vss cap_cmim w=28.8u l=28.8u
XCB7 cb vss cap_cmim w=28.8u l=28.8u
XCB8 cb vss cap_cmim w=28.8u l=28.8u

* --- steering: transmission gates idac -> CA (sel) / CB (selb). The DAC output sits between 0 and
* 0.7 V, where an nmos alone has little overdrive at 1.08 V, ss: so nmos + pmos. 1 um / 0.2 um: about
* 40 kohm at ss_cold near 0.6 V, so the DAC output stays within 0.07 V of the cap at 1.6 uA (its
* compliance is 0.70 V at 1.08 V); L = 0.2 um for lower off-leakage at ff_hot (the off switch leaks
* from the held cap). ---
XSAn idac sel  ca vss sg13_lv_nmos w=1u l=0.2u
XSAp idac selb ca vdd sg13_lv_pmos w=1u l=0.2u
XSBn idac selb cb vss sg13_lv_nmos w=1u l=0.2u
XSBp idac sel  cb vdd sg13_lv_pmos w=1u l=0.2u

* --- reset: nmos to vss. 1 um / 0.13 um: about 5 kohm at 1.08 V, ss, so tau = 50 ns on 10 pF and the
* 1.5 us minimum reset leaves nothing of V_pk (30 tau). ---
XRA ca rsta vss vss sg13_lv_nmos w=1u l=0.13u
XRB cb rstb vss vss sg13_lv_nmos w=1u l=0.13u

* --- ramp select: the charging cap to the comparator input (transmission gates, 0 to 0.7 V); it
* follows sel, so the comparator sees the cap that the DAC charges ---
XMAn ca sel  ramp vss sg13_lv_nmos w=0.3u l=0.13u
XMAp ca selb ramp vdd sg13_lv_pmos w=0.3u l=0.13u
XMBn cb selb ramp vss sg13_lv_nmos w=0.3u l=0.13u
XMBp cb sel  ramp vdd sg13_lv_pmos w=0.3u l=0.13u

* --- held select: the cap that stopped charging to the integrator's Cs (CB while sel, CA while not);
* the latch opens s1 only after sel has followed the flip.
* Kept small: the held net is at 0 V (its cap was reset) when it is switched onto the new held cap, and
* shares charge with it, which shifts the sampled peak a little below the true one. ---
XHAn ca selb held vss sg13_lv_nmos w=0.3u l=0.13u
XHAp ca sel  held vdd sg13_lv_pmos w=0.3u l=0.13u
XHBn cb sel  held vss sg13_lv_nmos w=0.3u l=0.13u
XHBp cb selb held vdd sg13_lv_pmos w=0.3u l=0.13u
.ends simrel_tcap
