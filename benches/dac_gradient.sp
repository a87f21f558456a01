dac_gradient: gm/Id of one DAC source unit (w=0.8u l=40u) at the bias of simrel_dac at code 254
* benches/dac_gradient.py puts the sign-off's header and netlist after this line. The DAC runs as in
* dac_dc (idac held at 0.3 V); a lone unit then gets the DAC's vbp on its gate and bit 7's middle
* node ns7 on its drain, so it sits where every source unit of the array sits.
.options method=gear reltol=1e-4 abstol=1e-15

vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 2G
cref iref 0 1p
vb7 b7 0 {vdd}
vb6 b6 0 {vdd}
vb5 b5 0 {vdd}
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 0
vout idac 0 0.3
vbc ibc 0 0.5
vbo ibo 0 0.5
vbl ibl 0 0.5
xdut vdd 0 iref b7 b6 b5 b4 b3 b2 b1 b0 idac ibc ibo ibl simrel_dac

vgate ngate 0 0.8
vdrain ndrain 0 0.9
xunit ndrain ngate vdd vdd sg13_lv_pmos w=0.8u l=40u ng=1

.control
* results preset to -1e30 in the constants plot, so a failed operating point prints no figure
destroy all
setplot const
let vbp = -1e30
let vns = -1e30
let i254 = -1e30
let iunit = -1e30
let gm = -1e30

op
let const.vbp = v(xdut.vbp)
let const.vns = v(xdut.ns7)
let const.i254 = i(vout)

setplot const
alter vgate dc = $&vbp
alter vdrain dc = $&vns
destroy all
op
let const.iunit = i(vdrain)
* the PMOS gives less current as its gate rises, so gm is minus the transfer
tf i(vdrain) vgate
let const.gm = -transfer_function

setplot const
let nbad = (vbp lt -1e29) + (vns lt -1e29) + (i254 lt -1e29) + (iunit lt -1e29) + (gm lt -1e29)
if nbad > 0
  echo "dac_gradient: an operating point failed; no figure printed"
else
  let vbp_v = vbp
  let vns_v = vns
  let i254_ua = i254*1e6
  let i_unit_na = iunit*1e9
  let gm_id_per_v = gm/iunit
  echo "vbp_v = $&vbp_v"
  echo "vns_v = $&vns_v"
  echo "i254_ua = $&i254_ua"
  echo "i_unit_na = $&i_unit_na"
  echo "gm_id_per_v = $&gm_id_per_v"
end
.endc
.end
