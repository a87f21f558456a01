* simrel_ota: self-cascoded five-transistor OTA of the integrator
.subckt simrel_ota vdd vss inp inn ib out

* bias diode and tail
XM6  ib   ib   vss  vss sg13_lv_nmos w=0.4u l=10u ng=1    ; 0.25 uA from ibo, pin near 0.4 V
XM5  tail ib   vss  vss sg13_lv_nmos w=1.6u l=10u ng=1    ; 1.0 uA, four times the diode: settles the transfer within T_s

* input pair, lower devices: each side as two 1.4/5 um halves, drawn A B B A
XM1a m1   inp  tail vss sg13_lv_nmos w=1.4u l=5u ng=1     ; 14 um2 a side for offset, weak inversion for gm
XM1b m1   inp  tail vss sg13_lv_nmos w=1.4u l=5u ng=1
XM2a m2   inn  tail vss sg13_lv_nmos w=1.4u l=5u ng=1
XM2b m2   inn  tail vss sg13_lv_nmos w=1.4u l=5u ng=1

* input pair, upper devices of the self-cascode
XM1c x    inp  m1   vss sg13_lv_nmos w=40u l=2u ng=1      ; W/L 20 against the lower device's 0.56
XM2c out  inn  m2   vss sg13_lv_nmos w=40u l=2u ng=1

* PMOS mirror, lower devices
XM3  m3   x    vdd  vdd sg13_lv_pmos w=4u l=5u ng=1       ; strong inversion: little offset and noise from the mirror
XM4  m4   x    vdd  vdd sg13_lv_pmos w=4u l=5u ng=1

* PMOS mirror, upper devices
XM3c x    x    m3   vdd sg13_lv_pmos w=16u l=1u ng=1      ; weak inversion: output up to 0.75 V at 1.08 V
XM4c out  x    m4   vdd sg13_lv_pmos w=16u l=1u ng=1
.ends simrel_ota
