* SIMREL bench frame: the top level with its sources, code pins and the pump-gate load
* A deck that includes this defines Vsup (node vdd), Ven (node ens) and .param code.
.include spice/simrel.spice

* --- reference current and voltage ---
Iref vdd iref 1u
Rish vdd iref 2G
Cish iref 0 1p
Vvr vrs 0 0.6
Rvr vrs vref 2k
Cvr vref 0 2p

* --- code pins: bit k of code, tied to vdd (1) or vss (0) through 1 k; the other side is open (1 T) ---
.param bit7 = {floor(code/128) - 2*floor(code/256)}
.param bit6 = {floor(code/64)  - 2*floor(code/128)}
.param bit5 = {floor(code/32)  - 2*floor(code/64)}
.param bit4 = {floor(code/16)  - 2*floor(code/32)}
.param bit3 = {floor(code/8)   - 2*floor(code/16)}
.param bit2 = {floor(code/4)   - 2*floor(code/8)}
.param bit1 = {floor(code/2)   - 2*floor(code/4)}
.param bit0 = {code            - 2*floor(code/2)}
Rb7h vdd b7 {bit7 > 0.5 ? 1k : 1T}
Rb7l b7 0   {bit7 > 0.5 ? 1T : 1k}
Rb6h vdd b6 {bit6 > 0.5 ? 1k : 1T}
Rb6l b6 0   {bit6 > 0.5 ? 1T : 1k}
Rb5h vdd b5 {bit5 > 0.5 ? 1k : 1T}
Rb5l b5 0   {bit5 > 0.5 ? 1T : 1k}
Rb4h vdd b4 {bit4 > 0.5 ? 1k : 1T}
Rb4l b4 0   {bit4 > 0.5 ? 1T : 1k}
Rb3h vdd b3 {bit3 > 0.5 ? 1k : 1T}
Rb3l b3 0   {bit3 > 0.5 ? 1T : 1k}
Rb2h vdd b2 {bit2 > 0.5 ? 1k : 1T}
Rb2l b2 0   {bit2 > 0.5 ? 1T : 1k}
Rb1h vdd b1 {bit1 > 0.5 ? 1k : 1T}
Rb1l b1 0   {bit1 > 0.5 ? 1T : 1k}
Rb0h vdd b0 {bit0 > 0.5 ? 1k : 1T}
Rb0l b0 0   {bit0 > 0.5 ? 1T : 1k}
* the code as a constant node, written with the waveforms so the measurement knows it
Vcode ncode 0 {code}

* --- enable through 1 k (Ven drives ens) ---
Ren ens en 1k

* --- the IP ---
Xdut vdd 0 iref vref b7 b6 b5 b4 b3 b2 b1 b0 en phi1 phi2 simrel

* --- load: the pump's ten switch gates (7 at 0.45/0.13 um, 3 at 0.90/0.13 um) plus 20 fF of route ---
XL1a 0 phi1 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL1b 0 phi1 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL1c 0 phi1 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL1d 0 phi1 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL1e 0 phi1 0 0 sg13_lv_nmos w=0.90u l=0.13u
XL2a 0 phi2 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL2b 0 phi2 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL2c 0 phi2 0 0 sg13_lv_nmos w=0.45u l=0.13u
XL2d 0 phi2 0 0 sg13_lv_nmos w=0.90u l=0.13u
XL2e 0 phi2 0 0 sg13_lv_nmos w=0.90u l=0.13u
XR1 phi1 0 cparasitic c=20f
XR2 phi2 0 cparasitic c=20f
