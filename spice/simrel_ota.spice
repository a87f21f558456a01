* simrel_ota: five-transistor OTA of the SIMREL switched-capacitor integrator
*
* Ports: vdd vss inp inn ib out
*   inp  non-inverting input, tied to vref (0.6 V)
*   inn  inverting input, the integrator's summing node
*   ib   bias: 0.25 uA sourced into this block's own NMOS diode (pin 0.33 to 0.44 V over the corners)
*   out  vth, the comparator's threshold
*
* Topology: the five-transistor OTA (diode, tail, NMOS pair, PMOS mirror) in which every pair and
* mirror device is a self-cascode composite: a long, narrow device at the source side and a wide,
* short one above it, both on the same gate. The lv NMOS of this kit has an intrinsic gain of only
* 40 to 80 even at L = 10 to 30 um, so a plain 5T OTA gives about 33 dB; the composite raises the
* output resistance about tenfold with no extra bias line and no extra branch current.
* NMOS input pair: a PMOS pair has no headroom for a 0.6 V common mode at 1.08 V, ss, 0 C.
* Current: 0.25 uA diode + 0.25 uA tail = 0.5 uA, the block budget.
*
.subckt simrel_ota vdd vss inp inn ib out
* bias diode and tail, 1:1. W/L = 1/25 keeps the ib pin near 0.4 V (0.33 V ff_hot, 0.44 V ss_cold)
XM6  ib   ib   vss  vss sg13_lv_nmos w=0.4u l=10u ng=1
XM5  tail ib   vss  vss sg13_lv_nmos w=0.4u l=10u ng=1
* input pair, lower devices: W L = 14 um2 for offset (3.9 mV/3.7 = 1.04 mV a device);
* W/L = 1/29 puts them in moderate inversion so that Vgs (about 0.36 V) leaves the tail node low
* enough for two stacked devices under an output near 0.55 V
XM1  m1   inp  tail vss sg13_lv_nmos w=0.7u l=20u ng=1
XM2  m2   inn  tail vss sg13_lv_nmos w=0.7u l=20u ng=1
* input pair, upper (cascode) devices: W/L = 5, weak inversion, Vgs about 0.16 V lower than the
* lower device, which sets the lower device's Vds near 0.15 to 0.2 V (saturated)
XM1c x    inp  m1   vss sg13_lv_nmos w=10u l=2u ng=1
XM2c out  inn  m2   vss sg13_lv_nmos w=10u l=2u ng=1
* PMOS mirror, upper (source side) devices: W/L = 1/10, strong inversion, so gm_p is about half of
* gm_n and the mirror adds little offset (2.2 mV/3.2 a device, halved) and noise
XM3  m3   x    vdd  vdd sg13_lv_pmos w=1u l=10u ng=1
XM4  m4   x    vdd  vdd sg13_lv_pmos w=1u l=10u ng=1
* PMOS mirror, cascode devices: W/L = 4, weak inversion, keep the output up to 0.75 V at 1.08 V
XM3c x    x    m3   vdd sg13_lv_pmos w=4u l=1u ng=1
XM4c out  x    m4   vdd sg13_lv_pmos w=4u l=1u ng=1
.ends simrel_ota
