simrel_latch sequence: enable, flips, first-flip skip, cmp held high, re-enable with cmp high
* cmp is a 150 ns pulse every 3.5 us (about code 254's half-period); one pulse stays high 1.4 us, past
* the window's close, and en rises again at 26 us while cmp is high. Each output drives its real gate load.
.param tr=5n ten=3u tdis=23u ten2=26u
.param p1=6u p2=9.5u p3=13u p4=16.5u p5=21u pw=150n hold=1.4u c6=25.5u c6e=27.3u
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Ib    vdd ib 0.1u
Ven   enx 0 PWL(0 0 {ten} 0 {ten+tr} {vdd} {tdis} {vdd} {tdis+tr} 0 {ten2} 0 {ten2+tr} {vdd})
Ren   enx en 1k
Vcmp  cmpx 0 PWL(0 0
+ {p1} 0 {p1+tr} {vdd} {p1+pw} {vdd} {p1+pw+tr} 0
+ {p2} 0 {p2+tr} {vdd} {p2+pw} {vdd} {p2+pw+tr} 0
+ {p3} 0 {p3+tr} {vdd} {p3+pw} {vdd} {p3+pw+tr} 0
+ {p4} 0 {p4+tr} {vdd} {p4+hold} {vdd} {p4+hold+tr} 0
+ {p5} 0 {p5+tr} {vdd} {p5+pw} {vdd} {p5+pw+tr} 0
+ {c6} 0 {c6+tr} {vdd} {c6e} {vdd} {c6e+tr} 0)
Rcmp  cmpx cmp 1k
Xdut  vdd vss en cmp ib sel selb rsta rstb s1 s2 pre phi1 phi2 simrel_latch
* loads of the core's switches
XLa   vss sel  vss vss sg13_lv_nmos w=1u l=0.13u
XLb   vss selb vss vss sg13_lv_nmos w=1u l=0.13u
XLc   vss rsta vss vss sg13_lv_nmos w=1u l=0.13u
XLd   vss rstb vss vss sg13_lv_nmos w=1u l=0.13u
XLe   vss s1   vss vss sg13_lv_nmos w=1u l=0.13u
XLf   vss s2   vss vss sg13_lv_nmos w=1u l=0.13u
XLg   vss pre  vss vss sg13_lv_nmos w=1u l=0.13u
* pump switch gates and routes
XP11  vss phi1 vss vss sg13_lv_nmos w=0.45u l=0.13u
XP12  vss phi1 vss vss sg13_lv_nmos w=0.45u l=0.13u
XP13  vss phi1 vss vss sg13_lv_nmos w=0.45u l=0.13u
XP14  vss phi1 vss vss sg13_lv_nmos w=0.45u l=0.13u
XP15  vss phi1 vss vss sg13_lv_nmos w=0.9u  l=0.13u
XP21  vss phi2 vss vss sg13_lv_nmos w=0.45u l=0.13u
XP22  vss phi2 vss vss sg13_lv_nmos w=0.45u l=0.13u
XP23  vss phi2 vss vss sg13_lv_nmos w=0.45u l=0.13u
XP24  vss phi2 vss vss sg13_lv_nmos w=0.9u  l=0.13u
XP25  vss phi2 vss vss sg13_lv_nmos w=0.9u  l=0.13u
Xr1   phi1 vss cparasitic c=20f
Xr2   phi2 vss cparasitic c=20f
.options method=gear reltol=1e-4
.save v(vdd) v(en) v(cmp) v(sel) v(selb) v(rsta) v(rstb) v(s1) v(s2) v(pre) v(phi1) v(phi2) v(xdut.q) i(Vdd)
.tran 1n 29u
.control
run
let hv = 0.5*v(vdd)[0]
let lv = 0.1*v(vdd)[0]
let h9 = 0.9*v(vdd)[0]
* --- window T_s at flip 2 (Q rises: rsta falls, rstb rises at Qd) and flip 3 (Q falls)
meas tran f2a WHEN v(rsta)=hv FALL=1 FROM=9.4u
meas tran f2b WHEN v(rstb)=hv RISE=1 FROM=9.4u
meas tran f3a WHEN v(rstb)=hv FALL=1 FROM=12.9u
meas tran f3b WHEN v(rsta)=hv RISE=1 FROM=12.9u
let tsr = f2b - f2a
let tsf = f3b - f3a
let ts_ns = 1e9*min(vecmin(tsr), vecmin(tsf))
let ts_max_ns = 1e9*max(vecmax(tsr), vecmax(tsf))
* --- dead time at the phases, 10% of vdd, both edges
meas tran d2a WHEN v(phi2)=lv FALL=1 FROM=9.4u
meas tran d2b WHEN v(phi1)=lv RISE=1 FROM=9.4u
meas tran d3a WHEN v(phi1)=lv FALL=1 FROM=12.9u
meas tran d3b WHEN v(phi2)=lv RISE=1 FROM=12.9u
let dr = d2b - d2a
let df = d3b - d3a
let dead_ns = 1e9*min(vecmin(dr), vecmin(df))
let dead_max_ns = 1e9*max(vecmax(dr), vecmax(df))
* --- reset release to steering, 50%
meas tran g2a WHEN v(rsta)=hv FALL=1 FROM=9.4u
meas tran g2b WHEN v(sel)=hv RISE=1 FROM=9.4u
meas tran g3a WHEN v(rstb)=hv FALL=1 FROM=12.9u
meas tran g3b WHEN v(sel)=hv FALL=1 FROM=12.9u
let gr = g2b - g2a
let gf = g3b - g3a
let rel_steer_ns = 1e9*min(vecmin(gr), vecmin(gf))
* --- s1/s2 non-overlap at 10%, second window (both edges)
meas tran k1a WHEN v(s2)=lv FALL=1 FROM=9.4u
meas tran k1b WHEN v(s1)=lv RISE=1 FROM=9.4u
meas tran k2a WHEN v(s1)=lv FALL=1 FROM=9.4u
meas tran k2b WHEN v(s2)=lv RISE=1 FROM=9.4u
let ka = k1b - k1a
let kb = k2b - k2a
let s12_gap_ns = 1e9*min(vecmin(ka), vecmin(kb))
let s1_len_ns = 1e9*(k2a - k1b)
* --- first-flip skip: s1 in the first window after each en, and in the second
meas tran s1_first  MAX v(s1) FROM=5.9u TO=7.5u
meas tran s1_second MAX v(s1) FROM=9.4u TO=11u
meas tran s1_first2 MAX v(s1) FROM=25.9u TO={26u + 0.45u}
meas tran s1_second2 MAX v(s1) FROM=26.5u TO=28.5u
let first_skip = (s1_first lt lv) and (s1_first2 lt lv) and (s1_second gt h9) and (s1_second2 gt h9)
* --- flip counts from Q (internal state), by threshold crossings
let qh = v(xdut.q) gt hv
let tt = time
let nq = length(qh)
let dq = abs(qh[1,nq-1] - qh[0,nq-2])
let tm = tt[1,nq-1]
let flips_short = mean(dq * (tm gt 5.9u) * (tm lt 16.4u))*(nq-1)
let flips_held = mean(dq * (tm gt 16.4u) * (tm lt 20.5u))*(nq-1)
let tsa = 0.5*(tsr + tsf)
let flips_held_expected = 1 + floor(1.4u/(tsa + 5n))
let flips_reen = mean(dq * (tm gt 25.9u) * (tm lt 29u))*(nq-1)
* --- shortest phase pulses: the windows that start at once (P4 held, re-enable with cmp high)
meas tran pw1 TRIG v(phi1) VAL=hv RISE=1 TD=16.4u TARG v(phi1) VAL=hv FALL=1 TD=16.4u
meas tran pw2 TRIG v(phi2) VAL=hv RISE=1 TD=25.9u TARG v(phi2) VAL=hv FALL=1 TD=25.9u
let min_phase_ns = 1e9*min(vecmin(pw1), vecmin(pw2))
* --- en rising: CA's reset releases at once, phi1 follows
meas tran ten_r WHEN v(en)=hv RISE=1
meas tran trsa WHEN v(rsta)=hv FALL=1
meas tran tph1 WHEN v(phi1)=hv RISE=1
let en_rsta_ns = 1e9*(trsa - ten_r)
let en_phi1_ns = 1e9*(tph1 - ten_r)
* --- current: average over the run with en high (vdd pin, ib included)
meas tran iavg AVG i(Vdd) FROM=4u TO=23u
meas tran ioff AVG i(Vdd) FROM=24u TO=25.5u
let idd_ua = -1e6*iavg
let idd_dis_ua = -1e6*ioff
echo "ts_ns = $&ts_ns"
echo "ts_max_ns = $&ts_max_ns"
echo "dead_ns = $&dead_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "rel_steer_ns = $&rel_steer_ns"
echo "s12_gap_ns = $&s12_gap_ns"
echo "s1_len_ns = $&s1_len_ns"
echo "first_skip = $&first_skip"
echo "flips_short = $&flips_short"
echo "flips_held = $&flips_held"
echo "flips_held_expected = $&flips_held_expected"
echo "flips_reen = $&flips_reen"
echo "min_phase_ns = $&min_phase_ns"
echo "en_rsta_ns = $&en_rsta_ns"
echo "en_phi1_ns = $&en_phi1_ns"
echo "idd_ua = $&idd_ua"
echo "idd_dis_ua = $&idd_dis_ua"
.endc
.end
