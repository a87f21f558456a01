dac_dc: simrel_dac bit currents at idac = 0.3 V, code steps 110 to 254, bias legs, compliance
* One run is one mismatch sample: every bit is measured alone in the same run (the sources are
* altered, never the netlist, so the sample's draws stay), the current of each code is built from the
* bit currents, and the steps are given in units of the DAC's own average step over 110..254,
* (I(254) - I(110)) / 144.
* The supply sensitivity of I_DAC(254) is taken at both ends of the corner's psens window, and
* I_DAC(182)'s drift from 0 to 70 C at the corner's supply (box method, signed by I(70) - I(0)).
* Direct Newton never converges from zero on the drawn DAC's 900 devices, so every op goes straight to
* gmin stepping (noopiter): the same solution at half the iterations.
.options method=gear reltol=1e-4 abstol=1e-15 noopiter

vdd vdd 0 {vdd}
* reference current: 1 uA from vdd, 2 G (a cascoded reference) and 1 pF at the pin
iref vdd iref 1u
rref vdd iref 2G
cref iref 0 1p
* code pins: 0 or vdd through 1 k
vb7 b7s 0 0
rb7 b7s b7 1k
vb6 b6s 0 0
rb6 b6s b6 1k
vb5 b5s 0 0
rb5 b5s b5 1k
vb4 b4s 0 0
rb4 b4s b4 1k
vb3 b3s 0 0
rb3 b3s b3 1k
vb2 b2s 0 0
rb2 b2s b2 1k
vb1 b1s 0 0
rb1 b1s b1 1k
vb0 b0s 0 0
rb0 b0s b0 1k
* output held by a source (the timing caps' voltage), bias legs held near 0.5 V (the diodes they feed)
vout idac 0 0.3
vbc ibc 0 0.5
vbo ibo 0 0.5
vbl ibl 0 0.5

xdut vdd 0 iref b7 b6 b5 b4 b3 b2 b1 b0 idac ibc ibo ibl simrel_dac

.control
* --- results live in the constants plot, each preset to -1e30: every operating point starts from an
* empty plot list, so a failed op leaves no vector and its result keeps the preset, which voids the
* figures below (no figure is printed from an older value) ---
destroy all
setplot const
let ioff = -1e30
let ib0 = -1e30
let ib1 = -1e30
let ib2 = -1e30
let ib3 = -1e30
let ib4 = -1e30
let ib5 = -1e30
let ib6 = -1e30
let ib7 = -1e30
let i254d = -1e30
let i254h = -1e30
let idd = -1e30
let ibc = -1e30
let ibo = -1e30
let ibl = -1e30
let ilo = -1e30
let ihi = -1e30
let glo = -1e30
let ghi = -1e30
let vnom = -1e30
foreach t 0 10 20 27 40 50 60 70
  let i182_$t = -1e30
end
* code 0: the off-state current (leakage) common to every single-bit point, nA
op
let const.ioff = i(vout)*1e9
let const.vnom = v(vdd)
foreach k 0 1 2 3 4 5 6 7
  setplot const
  alter vb$k dc = $&vnom
  destroy all
  op
  let const.ib$k = i(vout)*1e9
  alter vb$k dc = 0
end
setplot const
foreach src vb7 vb6 vb5 vb4 vb3 vb2 vb1
  alter $src dc = $&vnom
end
destroy all
op
let const.i254d = i(vout)*1e9
let const.idd = -i(vdd)*1e6
let const.ibc = i(vbc)*1e6
let const.ibo = i(vbo)*1e6
let const.ibl = i(vbl)*1e6
alter vout dc = 0.7
destroy all
op
let const.i254h = i(vout)*1e9
alter vout dc = 0.3
setplot const
let vlo = (1.08 + vnom - 0.06 + abs(1.08 - vnom + 0.06))/2
let vhi = (1.32 + vnom + 0.06 - abs(1.32 - vnom - 0.06))/2
foreach src vdd vb1 vb2 vb3 vb4 vb5 vb6 vb7
  alter $src dc = $&vlo
end
destroy all
op
let const.ilo = i(vout)*1e9
tf i(vout) vdd
let const.glo = transfer_function*1e9
setplot const
foreach src vdd vb1 vb2 vb3 vb4 vb5 vb6 vb7
  alter $src dc = $&vhi
end
destroy all
op
let const.ihi = i(vout)*1e9
tf i(vout) vdd
let const.ghi = transfer_function*1e9

* code 182 at 0.3 V and the corner's supply, 0 to 70 C (nA)
foreach src vdd vb7 vb5 vb4 vb2 vb1
  alter $src dc = $&vnom
end
foreach src vb6 vb3 vb0
  alter $src dc = 0
end
foreach t 0 10 20 27 40 50 60 70
  option temp=$t
  destroy all
  op
  let const.i182_$t = i(vout)*1e9
end

* --- arithmetic (nA) ---
setplot const
let nbad = (ioff lt -1e29) + (ib0 lt -1e29) + (ib1 lt -1e29) + (ib2 lt -1e29) + (ib3 lt -1e29)
let nbad = nbad + (ib4 lt -1e29) + (ib5 lt -1e29) + (ib6 lt -1e29) + (ib7 lt -1e29)
let nbad = nbad + (i254d lt -1e29) + (i254h lt -1e29) + (idd lt -1e29)
let nbad = nbad + (ibc lt -1e29) + (ibo lt -1e29) + (ibl lt -1e29)
let nbad = nbad + (ilo lt -1e29) + (ihi lt -1e29) + (glo lt -1e29) + (ghi lt -1e29)
let i182_max = i182_0
let i182_min = i182_0
foreach t 10 20 27 40 50 60 70
  let nbad = nbad + (i182_$t lt -1e29)
  let i182_max = (i182_max + i182_$t + abs(i182_max - i182_$t))/2
  let i182_min = (i182_min + i182_$t - abs(i182_min - i182_$t))/2
end
let nbad = nbad + (i182_0 lt -1e29)
if nbad > 0
  echo "dac_dc: an operating point failed; no figure printed"
else
  let i0 = ib0 - ioff
  let i1 = ib1 - ioff
  let i2 = ib2 - ioff
  let i3 = ib3 - ioff
  let i4 = ib4 - ioff
  let i5 = ib5 - ioff
  let i6 = ib6 - ioff
  let i7 = ib7 - ioff
  let n = vector(145) + 110
  let icode = ioff + i0*(n - 2*floor(n/2))
  let icode = icode + i1*(floor(n/2) - 2*floor(n/4)) + i2*(floor(n/4) - 2*floor(n/8))
  let icode = icode + i3*(floor(n/8) - 2*floor(n/16)) + i4*(floor(n/16) - 2*floor(n/32))
  let icode = icode + i5*(floor(n/32) - 2*floor(n/64)) + i6*(floor(n/64) - 2*floor(n/128))
  let icode = icode + i7*floor(n/128)
  let lsb = (icode[144] - icode[0])/144
  let st = (icode[1,144] - icode[0,143])/lsb
  let step_min = vecmin(st)
  let step_max = vecmax(st)
  let i_lsb_na = i0
* bit 0 against the DAC's mean unit I(254)/254: its spread is the unit mismatch without the common gain
  let i_lsb_dev_pct = 100*(i0/(icode[144]/254) - 1)
  let i254_ua = icode[144]/1000
  let i254_direct_ua = i254d/1000
  let sum_err_pct = 100*(icode[144] - i254d)/i254d
  let compl_pct = 100*(i254h - i254d)/i254d
  let ibc_ua = ibc
  let ibo_ua = ibo
  let ibl_ua = ibl
  let idd_ua = idd
  let ioff_pa = ioff*1000
  let dac_psens_lo_ua = ilo/1000
  let dac_psens_hi_ua = ihi/1000
  let dac_psens_pct_per_v = 100*(glo + ghi)/(ilo + ihi)
  let drift_sign = 2*(i182_70 ge i182_0) - 1
  let dac_drift182_ppm_per_c = drift_sign*1e6*(i182_max - i182_min)/i182_27/70
  let i182_ua = i182_27/1000
  echo "step_min = $&step_min"
  echo "step_max = $&step_max"
  echo "i_lsb_na = $&i_lsb_na"
  echo "i_lsb_dev_pct = $&i_lsb_dev_pct"
  echo "i254_ua = $&i254_ua"
  echo "i254_direct_ua = $&i254_direct_ua"
  echo "sum_err_pct = $&sum_err_pct"
  echo "compl_pct = $&compl_pct"
  echo "ibc_ua = $&ibc_ua"
  echo "ibo_ua = $&ibo_ua"
  echo "ibl_ua = $&ibl_ua"
  echo "idd_ua = $&idd_ua"
  echo "ioff_pa = $&ioff_pa"
  echo "dac_psens_lo_ua = $&dac_psens_lo_ua"
  echo "dac_psens_hi_ua = $&dac_psens_hi_ua"
  echo "dac_psens_pct_per_v = $&dac_psens_pct_per_v"
  echo "i182_ua = $&i182_ua"
  echo "dac_drift182_ppm_per_c = $&dac_drift182_ppm_per_c"
* each bit's own current without the off-state current (nA), for the model's parameter writer
  foreach k 0 1 2 3 4 5 6 7
    let bit_na = i$k
    echo bit_na_$k = $&bit_na
  end
end
.endc
.end
