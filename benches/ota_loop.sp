simrel ota_loop: loop gain of simrel_ota in the integrator's charge-transfer configuration
* Rows: ota_pm (pm_deg >= 60). Also prints ugf_khz, dc_gain_db (the OTA's own DC gain at
* vth = 0.55 V, the settled threshold: vref less up to 50 mV of comparator delay), the DC gain at
* 0.6, 0.35 and 0.75 V, vth_noise_uv (rms vth noise between updates, 100 Hz to 100 MHz, from
* .noise at the hold operating point: an estimate), ota_idd_ua (one OTA, ib included), and
* vpk_mv_per_v: the OTA's input-referred shift per volt of vdd with its
* output held at 0.55 V, the part of the settled peak's supply sensitivity that the OTA makes (R4).
*
* Loop: simrel_sci with s1 high, s2 and pre low: Cs between the held node (10 pF cap_cmim to vss)
* and the summing node, Ci from the summing node to vth; vth loaded by the sci's 50 fF and an
* estimated comparator input gate (NMOS 4/0.5 um, biased by 1 uA). The loop is broken at the
* OTA's inverting input by a series voltage source (Middlebrook voltage injection): the gate side
* (OTA inn, tens of fF) is far higher in impedance than the summing node (Ci + Cs, 3.4 pF), so the
* error is about 3% in magnitude. DC: the preset state (vth = sum = vref + offset), through
* a 1e12 H inductor across Ci that is open at every frequency swept.

Vdd vdd 0 {vdd}
* references and controls (sources through real impedances)
Vr vr0 0 0.6
Rr vr0 vref 2k
Cr vref 0 2p
Vs1 s1s 0 {vdd}
Rs1 s1s s1 1k
Rs2 s2 0 1k
Rpr pre 0 1k
Ib vdd ib 0.25u
* held timing cap, 10 pF cap_cmim (81.6 x 81.6 um)
XCh held 0 cap_cmim w=81.6u l=81.6u
* the integrator and its OTA
Xsci vdd 0 held vref sum vth s1 s2 pre simrel_sci
Xota vdd 0 vref g ib vth simrel_ota
Vz g sum dc 0 ac 1
* DC state of the charge transfer: Ci discharged by the preset (vth = sum); open above 1 Hz
Lpre vth sum 1e12
* estimated comparator input
Xcmp vdd vth cs 0 sg13_lv_nmos w=4u l=0.5u ng=1
Icmp cs 0 1u

* --- the OTA's own DC gain and supply shift: a second instance, output set through a DC shift
* in a 1e15 H feedback (DC closed, AC open above 1 mHz)
Vdda vdda 0 {vdd}
Ib2 vdda ib2 0.25u
Xdc vdda 0 vref inn2 ib2 out2 simrel_ota
Ldc out2 n2 1e15
Vsh inn2 n2 dc 0.05
Cdc inn2 acd 1
Vacd acd 0 dc 0 ac 0
Cl2 out2 0 75f

* --- vth noise between updates (s1 low, s2 high: Ci alone around the OTA), a third copy
Ib3 vdd ib3 0.25u
Vs2h s2hs 0 {vdd}
Rs2h s2hs s2h 1k
Vrh vrh0 0 0.6 ac 1
Rrh vrh0 vrefh 2k
Crh vrefh 0 2p
Xscih vdd 0 heldh vrefh sumh vthh s1h s2h preh simrel_sci
Rs1h s1h 0 1k
Rprh preh 0 1k
XChh heldh 0 cap_cmim w=81.6u l=81.6u
Rhh heldh vrefh 1meg
Xotah vdd 0 vrefh sumh ib3 vthh simrel_ota
* DC: the preset state, through 10 G across Ci (pole at 6 Hz, below the band integrated)
Rpreh vthh sumh 1e10
Xcmph vdd vthh csh 0 sg13_lv_nmos w=4u l=0.5u ng=1
Icmph csh 0 1u

.options method=gear reltol=1e-4
.control
* loop gain
op
let vth_op = v(vth)
let sum_op = v(sum)
let ota_idd_ua = -i(vdda)*1e6
print vth_op sum_op ota_idd_ua
ac dec 40 10 1e9
let lg = -v(sum)/v(g)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac lf_db find lgdb at=10
meas ac ugf when lgdb=0 fall=1
meas ac phu find lgph at=ugf
let pm_deg = 180 + phu
let ugf_khz = ugf/1e3
print pm_deg ugf_khz lf_db
* vth noise between updates, 100 Hz to 100 MHz (an estimate: .noise at the hold operating point)
noise v(vthh) vrh dec 20 100 1e8
setplot noise2
let vth_noise_uv = onoise_total*1e6
print vth_noise_uv
* OTA DC gain at several outputs (out2 = 0.6 - shift)
alter vz ac=0
alter vacd ac=1
ac dec 1 1e-3 1e-2
meas ac dc_gain_db find vdb(out2) at=1e-3
alter vsh dc=0.0
ac dec 1 1e-3 1e-2
meas ac dc_gain_600_db find vdb(out2) at=1e-3
alter vsh dc=0.25
ac dec 1 1e-3 1e-2
meas ac dc_gain_350_db find vdb(out2) at=1e-3
alter vsh dc=-0.15
ac dec 1 1e-3 1e-2
meas ac dc_gain_750_db find vdb(out2) at=1e-3
* supply shift of the input offset, output held at 0.55 V (vdd -+ 30 mV)
alter vsh dc=0.05
alter vdda dc = {vdd} - 0.03
op
let vos_a = v(inn2) - v(vref)
set vos_a = "$&vos_a"
alter vdda dc = {vdd} + 0.03
op
let vos_b = v(inn2) - v(vref)
let vpk_mv_per_v = (vos_b - $vos_a)/0.06*1e3
let vos_sys_mv = vos_b*1e3
print vpk_mv_per_v vos_sys_mv
.endc
.end
