rppd_noise: thermal noise of the kit's rppd at the power-on hold's operating point
* The hold's resistor (rppd 0.5/480 um) sits between two nodes at the same voltage, so it carries no
* DC current. Here one end is at vdd and the other end has only a 2 pF cap to vss: below the RC corner
* the noise density there is the resistor's own, sqrt(4 k T R). A second copy with 1 uA through it
* gives R.
.param vdd=1.2

vsup vdd 0 {vdd} ac 1
xhold vdd out 0 rppd w=0.5u l=480u
cout out 0 2p

itest 0 nt 1u
xtest nt 0 0 rppd w=0.5u l=480u
btemp tk 0 v={temper + 273.15}

.control
destroy all
setplot const
let r_ohm = -1e30
let t_k = -1e30
let vn = -1e30
op
let const.r_ohm = v(nt)/1u
let const.t_k = v(tk)
noise v(out) vsup dec 10 1k 100k
setplot noise1
let const.vn = onoise_spectrum[10]
setplot const
if (r_ohm lt -1e29) | (t_k lt -1e29) | (vn lt -1e29)
  echo "rppd_noise: a run failed; no figure printed"
else
  let rppd_r_kohm = r_ohm/1000
  let rppd_noise_nv_rthz = vn*1e9
  let rppd_thermal_nv_rthz = sqrt(4*1.380649e-23*t_k*r_ohm)*1e9
  let rppd_noise_ratio = rppd_noise_nv_rthz/rppd_thermal_nv_rthz
  echo "rppd_r_kohm = $&rppd_r_kohm"
  echo "rppd_noise_nv_rthz = $&rppd_noise_nv_rthz"
  echo "rppd_thermal_nv_rthz = $&rppd_thermal_nv_rthz"
  echo "rppd_noise_ratio = $&rppd_noise_ratio"
end
.endc
.end
