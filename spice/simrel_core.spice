* simrel_core: the error-feedback core, drawn as one cell: timing caps (simrel_tcap), comparator
* (simrel_cmp), switched-capacitor integrator (simrel_sci) and its OTA (simrel_ota).
*
* The comparator compares the charging cap (ramp) with vth. The integrator samples the held cap's peak
* against vref at each update (s1) and lowers vth by G (V_pk - vref), so the loop settles with the held
* peak at vref and the comparator's delay and offset leave the period. The OTA's offset remains.
*
* Ports: idac (DAC output current in), vref (0.6 V reference), ibc / ibo (bias currents sourced into the
* comparator's and the OTA's diodes), sel selb rsta rstb s1 s2 pre (controls from simrel_latch, 0 / vdd),
* cmp (comparator output to the latch). sel/selb steer the DAC and the ramp to CA / CB.
.subckt simrel_core vdd vss idac vref ibc ibo sel selb rsta rstb s1 s2 pre cmp
Xtcap vdd vss idac ramp held sel selb rsta rstb simrel_tcap
Xcmp  vdd vss ramp vth ibc cmp simrel_cmp
Xsci  vdd vss held vref sum vth s1 s2 pre simrel_sci
Xota  vdd vss vref sum ibo vth simrel_ota
.ends simrel_core
