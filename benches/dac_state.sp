SIMREL dac_state: DC states of the DAC reference with the core and the latch attached
* The operating point starts from the state a review found (vbp 0.905 V, ibo 0.20 V), and a sweep
* holds vbp through 1 Ohm from 0.5 V to vdd: every sign change of the holding current is a DC
* state along vbp, so one change means one state.
.param code = 182
.include benches/frame.inc
Vsup vdd 0 {vdd}
Ven ens 0 {vdd}
Vhold vhold 0 0.8
Rhold vhold xdut.xdac.vbp 1T
.nodeset v(xdut.xdac.vbp)=0.905 v(xdut.ibo)=0.2
.control
op
let vbp_v = v(xdut.xdac.vbp)
let ibo_v = v(xdut.ibo)
let isup_ua = -i(Vsup)*1e6
let vtop = v(vdd)
echo "vbp_v = $&vbp_v"
echo "ibo_v = $&ibo_v"
echo "isup_ua = $&isup_ua"

alter Rhold 1
dc Vhold 0.5 $&vtop 0.005
let ihold = i(Vhold)
let above = ihold gt 0
let npoints = length(above)
let nlast = npoints - 1
let nprev = npoints - 2
let flips = abs(above[1,$&nlast] - above[0,$&nprev])
let dc_states = mean(flips)*nlast
echo "dc_states = $&dc_states"
.endc
.end
