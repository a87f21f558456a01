* simrel_dac: cascoded PMOS binary-weighted current DAC with its bias legs
.subckt simrel_dac vdd vss iref b7 b6 b5 b4 b3 b2 b1 b0 idac ibc ibo ibl

* --- iref input: stacked NMOS diodes (cascode mirror); the pin sits at Vgs(MN1) + Vgs(MN1C),
* 0.4 to 0.65 V over the corners, referred to vss, and does not follow vdd ---
* MN1: 10 fingers of 1/40 um at 1 uA (0.1 uA a finger): W/L = 1/40 puts it in moderate inversion
* (gm/Id about 12 /V), so the 10:4 mirror's sigma is about 0.4 % (MN2, 160 um2); diode at nx1
XMN1  nx1 nx1 vss vss sg13_lv_nmos w=10u l=40u ng=10
* MN1C: 4/1 um a finger, 160x the W/L of MN1 (weak inversion, low Vgs keeps the pin low)
XMN1C iref iref nx1 vss sg13_lv_nmos w=40u l=1u ng=10
* MN2: four fingers of MN1's size -> 0.4 uA into the PMOS reference diode (64 units). The PMOS
* gates on vbp (about 11,000 um2) draw 2.2 nA from this leg at tt, 9 % more at 70 C than at 0 C
* (25 % at ff). At 0.1 uA that alone made 27 ppm/C of I_DAC, so the leg runs at four times the
* current. The fingers are 0.5 % narrower than MN1's: in this kit that gives the mirror +1.4 ppm/C
* at tt, which centres I_DAC(182)'s drift (dac_drift182).
XMN2  nx2 nx1 vss vss sg13_lv_nmos w=3.98u l=40u ng=4

* --- regulated cascode over MN2 ---
* vbp follows vdd, and even at l = 40 um MN2 moves 16 to 23 %/V with its Vds, so a plain cascode
* (gain near 27) let 0.6 %/V of vdd into I_DAC. A PMOS pair compares nx2 with nx1 and drives
* MN2C's gate, so MN2 sees MN1's own Vds at every temperature (nx2 sits 5 mV low, from the load
* mirror's unequal Vds). The pair is long (high Vsg) and MN2C wide (low Vgs) so that the output
* side keeps 0.17 V of Vsd at ss_cold; with less, its offset followed vdd. The tail is two DAC
* units, uncascoded, because the offset does not depend on it.
* The 96 fF to vdd is the loop's dominant pole, and at power-up it lifts ng2 with the supply.
XMN2C  vbp ng2 nx2 vss sg13_lv_nmos w=16u l=1u ng=16
XMN2L  nt2 vbp vdd vdd sg13_lv_pmos w=1.6u l=40u ng=2
XMN2P  na2 nx1 nt2 vdd sg13_lv_pmos w=0.5u l=8u ng=1
XMN2Q  ng2 nx2 nt2 vdd sg13_lv_pmos w=0.5u l=8u ng=1
XMN2M  na2 na2 vss vss sg13_lv_nmos w=0.5u l=20u ng=1
XMN2N  ng2 na2 vss vss sg13_lv_nmos w=0.5u l=20u ng=1
XMN2K  vdd ng2 cap_cmim w=8u l=8u

* leakage replica: at 70 C the unit cascodes' drain junctions and gate-drain tunnelling feed
* idac about 0.04 %/V more per volt of vdd; the same structure on nx2 takes as much from the
* reference, which cancels it. Four times the 0.1 uA leg's replica, as the leg's current is.
XMLD nx2 vcp nx2 vdd sg13_lv_pmos w=16u l=1u ng=32
* MN3/MN3C: a quarter of a finger's W/L (l = 4x) -> 25 nA into the cascode-bias diode MPB
XMN3  nx3 nx1 vss vss sg13_lv_nmos w=1u l=160u ng=1
XMN3C vcp iref nx3 vss sg13_lv_nmos w=4u l=1u ng=1

* --- start-up aid for vbp ---
* vbp carries about 11,000 um2 of PMOS gate, coupled to vdd, and the 0.4 uA leg alone slews it
* down at about 20 mV/us: some 20 us after power-up. Four replica units (vbp, cascoded) race a 15 nA
* sink (MN3's W/L x 0.6); while the units give less, ngd is low, ngo high and MAQ pulls vbp down
* through MAP (0.5 to 0.8 uA). At 60 % of the units' current or more the aid is off; static 15 nA.
* MAP, a cascode on the iref line, keeps the off switch's drain near 0.1 V: a plain NMOS on vbp
* leaks about 0.7 nA at ff_hot through its drain, and that leakage follows vbp and so vdd
* (+0.045 %/V of I_DAC). With MAP the leakage is 1 nA but moves 3 pA/V. Its rise with
* temperature (7 pA at 0 C, 146 pA at 70 C, tt) offsets part of the gate leakage's.
XMAR  nar vbp vdd vdd sg13_lv_pmos w=3.2u l=40u ng=4
XMARC ngd vcp nar vdd sg13_lv_pmos w=2u l=1u ng=4
XMAS  ngd nx1 vss vss sg13_lv_nmos w=0.6u l=160u ng=1
XMAIP ngo ngd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMAIN ngo ngd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMAP  vbp iref nap vss sg13_lv_nmos w=0.3u l=1u ng=1
XMAQ  nap ngo vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* --- cascode bias: vcp = vdd - Vsg(MPB); long narrow diode so Vsg(MPB) - Vsg(cascode) = unit Vsd ---
XMPB  vcp vcp vdd vdd sg13_lv_pmos w=0.6u l=20u ng=1

* --- PMOS reference: 64 units (0.4 uA), low-voltage cascoded diode (gate vbp at the cascode drain)
* so its units see the same Vsd as the DAC units ---
XMPR  npr vbp vdd vdd sg13_lv_pmos w=51.2u l=40u ng=64
XMPRC vbp vcp npr vdd sg13_lv_pmos w=32u l=1u ng=64

* --- bias legs: l = 10 um for area (their matching does not matter); cascoded on vcp, twice the
* DAC cascodes' current density (pins at 0.4 to 0.6 V leave room) ---
* ibc 0.5 uA (80 units of current; W set by simulation at tt: the l = 10 um device gives less per W/L)
XMBC  nbc vbp vdd vdd sg13_lv_pmos w=19u l=10u ng=4
XMBCC ibc vcp nbc vdd sg13_lv_pmos w=40u l=1u ng=10
* ibo 0.25 uA: half of ibc
XMBO  nbo vbp vdd vdd sg13_lv_pmos w=9.5u l=10u ng=2
XMBOC ibo vcp nbo vdd sg13_lv_pmos w=20u l=1u ng=5
* ibl 0.1 uA: a fifth of ibc
XMBL  nbl vbp vdd vdd sg13_lv_pmos w=3.8u l=10u ng=1
XMBLC ibl vcp nbl vdd sg13_lv_pmos w=8u l=1u ng=2

* --- DAC bits: source (unit fingers); cascode 0.5/1 um a unit (weak inversion, Vsd(sat) about 0.1 V;
* kept narrow: its drain junction and gate leak at 70 C, and that leakage moves with the output
* voltage and with vdd);
* steering pair (to idac when b = 1, to vss when b = 0; gates at 0 V when on, vdd when off), and a
* minimum inverter for the complement ---
* bit 7: 128 units
XMS7 ns7 vbp vdd vdd sg13_lv_pmos w=102.4u l=40u ng=128
XMC7 nd7 vcp ns7 vdd sg13_lv_pmos w=64u l=1u ng=128
XMO7 idac bn7 nd7 vdd sg13_lv_pmos w=1u l=0.3u
XMD7 vss b7 nd7 vdd sg13_lv_pmos w=1u l=0.3u
XMIP7 bn7 b7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN7 bn7 b7 vss vss sg13_lv_nmos w=0.15u l=0.13u
* bit 6: 64 units
XMS6 ns6 vbp vdd vdd sg13_lv_pmos w=51.2u l=40u ng=64
XMC6 nd6 vcp ns6 vdd sg13_lv_pmos w=32u l=1u ng=64
XMO6 idac bn6 nd6 vdd sg13_lv_pmos w=1u l=0.3u
XMD6 vss b6 nd6 vdd sg13_lv_pmos w=1u l=0.3u
XMIP6 bn6 b6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN6 bn6 b6 vss vss sg13_lv_nmos w=0.15u l=0.13u
* bit 5: 32 units
XMS5 ns5 vbp vdd vdd sg13_lv_pmos w=25.6u l=40u ng=32
XMC5 nd5 vcp ns5 vdd sg13_lv_pmos w=16u l=1u ng=32
XMO5 idac bn5 nd5 vdd sg13_lv_pmos w=1u l=0.3u
XMD5 vss b5 nd5 vdd sg13_lv_pmos w=1u l=0.3u
XMIP5 bn5 b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN5 bn5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u
* bit 4: 16 units
XMS4 ns4 vbp vdd vdd sg13_lv_pmos w=12.8u l=40u ng=16
XMC4 nd4 vcp ns4 vdd sg13_lv_pmos w=8u l=1u ng=16
XMO4 idac bn4 nd4 vdd sg13_lv_pmos w=1u l=0.3u
XMD4 vss b4 nd4 vdd sg13_lv_pmos w=1u l=0.3u
XMIP4 bn4 b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN4 bn4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u
* bit 3: 8 units
XMS3 ns3 vbp vdd vdd sg13_lv_pmos w=6.4u l=40u ng=8
XMC3 nd3 vcp ns3 vdd sg13_lv_pmos w=4u l=1u ng=8
XMO3 idac bn3 nd3 vdd sg13_lv_pmos w=1u l=0.3u
XMD3 vss b3 nd3 vdd sg13_lv_pmos w=1u l=0.3u
XMIP3 bn3 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN3 bn3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u
* bit 2: 4 units
XMS2 ns2 vbp vdd vdd sg13_lv_pmos w=3.2u l=40u ng=4
XMC2 nd2 vcp ns2 vdd sg13_lv_pmos w=2u l=1u ng=4
XMO2 idac bn2 nd2 vdd sg13_lv_pmos w=1u l=0.3u
XMD2 vss b2 nd2 vdd sg13_lv_pmos w=1u l=0.3u
XMIP2 bn2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN2 bn2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u
* bit 1: 2 units
XMS1 ns1 vbp vdd vdd sg13_lv_pmos w=1.6u l=40u ng=2
XMC1 nd1 vcp ns1 vdd sg13_lv_pmos w=1u l=1u ng=2
XMO1 idac bn1 nd1 vdd sg13_lv_pmos w=1u l=0.3u
XMD1 vss b1 nd1 vdd sg13_lv_pmos w=1u l=0.3u
XMIP1 bn1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN1 bn1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u
* bit 0: 1 unit
XMS0 ns0 vbp vdd vdd sg13_lv_pmos w=0.8u l=40u ng=1
XMC0 nd0 vcp ns0 vdd sg13_lv_pmos w=0.5u l=1u ng=1
XMO0 idac bn0 nd0 vdd sg13_lv_pmos w=1u l=0.3u
XMD0 vss b0 nd0 vdd sg13_lv_pmos w=1u l=0.3u
XMIP0 bn0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMIN0 bn0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends simrel_dac
