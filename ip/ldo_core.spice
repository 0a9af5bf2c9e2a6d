.subckt ldo_core vin vss vout fb vref_int irep vtail vbp vbcp vbcn ibias pref vbnf boost_off drive gate

* input pair, fb on the mirror side
* 100 um2 each for 1.5 mV offset sigma of the pair, L 0.5 for gm/ID near 17 at 20 uA a side
* bulk on the tail: with the bulk at vin the well couples vin into vref_int and PSRR at 100 kHz fell to 13 dB
xm1a fold fb tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xm1b cc1 vref_int tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* tail, four units of the vtail diode: 0.35 uA idle, 40 uA at 4 mA
* L 4 keeps the ratio to the diode when vsd reaches 1.3 V at 1.95 V; W/L 16 keeps vdsat near 0.25 V at 40 uA
xm0a tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm0b tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm0c tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm0d tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* current sinks, wide-swing mirror of the fold branch
* 270 um2 a side; W/L 30 keeps vdsat under 0.12 V at 70 uA, so the sinks stay saturated
* under the 0.44 V that the pass gate leaves the nmos stack at ss_cold and 4 mA
xm2a1 fold mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xm2a2 fold mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xm2a3 fold mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xm2a4 fold mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xm2b1 cc1 mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xm2b2 cc1 mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xm2b3 cc1 mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
xm2b4 cc1 mirror vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=3 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58

* nmos cascodes, lvt so that vbcn from a regular diode leaves the sinks 0.15 to 0.25 V
* Their sources carry Cc1, so gm / (Cc1 + C_cc1) must stay above the pass output pole:
* W/L 114 keeps gm/ID near 18 at 48 uA, and L 0.35 keeps cgs to 0.1 pF.
xm3a mirror vbcn fold vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3b drive vbcn cc1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pmos cascodes, lvt: a regular pfet needs 1.3 V of vsg at ss_cold and does not fit under 1.5 V
* the same rule for Cc2; the lvt pfet reaches gm/ID of 12 only near 0.6 uA/um, hence the width
xm4a mirror vbcp upper vin sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xm4b drive vbcp cc2 vin sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* pmos sources, four units of the vbp diode each
* 160 um2 a side; W/L 40 keeps vdsat at 0.22 V at 70 uA, and vsd is 0.4 V or more there
xm5a1 upper vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5a2 upper vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5a3 upper vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5a4 upper vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b1 cc2 vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b2 cc2 vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b3 cc2 vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b4 cc2 vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation
* Cc1 and Cc2 equal, so the loop zeros stay symmetric as the pass device's gm grows with load.
* The margins follow Cc1 + Cc2: the fast pair's damping falls as 1 / (Cc1 + Cc2), the no-load
* outer margin grows with it, and at light load the gate moves by (Cc1 + Cc2) / C_gate for each
* volt of undershoot. Cps follows Cc2, and at 10 uA the booster lags Cps's current, so a larger
* Cc2 costs 1 MHz rejection at light load (0.3 dB at ss_cold from 1.0 to 1.05 pF each, schematic).
* 1.0 pF each (22.21 um a side) leaves 48.4 deg at ff_hot with no load and 49.1 deg at ss_cold and
* 4 mA on the extracted core; the extraction adds 40 to 50 fF between the plates.
* top plate on the cascode node, so that the met3 plate's own capacitance falls on vout
xcc1 cc1 vout sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcc2 cc2 vout sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* pass device, 960 um in 8 um fingers
* 4 mA at vsd 0.3 V leaves the gate at 0.44 V at ss_cold, which the nmos stack needs;
* the larger gate capacitance also damps the inner loop at high load
xmp1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp2 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp3 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp4 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp5 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp6 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp7 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp8 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp9 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp10 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp11 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp12 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* replica, 1/800 of the pass width
* The cascode holds the replica's drain near vout. Without it the replica saw 1.4 to 1.8 V
* of vsd at no load against the pass device's 0.3 to 0.75 V, and short-channel DIBL
* tripled its share, and with it the idle tail at ff_hot.
xmr repd gate vin vin sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmrc irep vref_int repd vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* psrr booster
* Cc2 draws Cc2 dvin/dt out of the pmos cascode, because cc2 follows vin through vbcp.
* Cps returns that current to the pass gate through a cascode of its own, so the loop never
* sees Cps. The branch carries a fixed 0.5 uA, enough for a 1 us supply edge at no load,
* plus irep, which speeds the injection node with load.
* The same branch stands on the fold side without Cps (twin), so that its sources and sinks
* never unbalance the fold.

* Cps, Cc2's twin plus 60 fF for the gate's own capacitance; top plate on the injection node
xcps bst plate sky130_fd_pr__cap_mim_m3_1 w=22.87 l=22.87

* injection cascode and its twin, lvt on vbcn like the output cascode
* small, because their gates on vbcn slowed the bias's wake at start-up by up to 2 us
xmb drive vbcn bst vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbt mirror vbcn bsta vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fixed sources, four pref units a side, each behind a cascode on vbcp
* The sinks take 0.5 uA back at bst, and the rest runs through the output cascodes. With
* 0.5 uA a load edge at no load drew more through Cc2 than the pmos cascode carried, which
* cut it off and left the gate to Cc1 alone; 1 uA adds nothing to the branches at 4 mA.
* pref sits at vss until vin clears a pfet threshold, and the bare units then pushed cc2 and
* the pass gate to vin before vbcn woke; the cascode holds them off until vbcp is up.
* W/L 32 was set at 0.5 uA a side (0.12 to 0.14 V across the units, sb 30 mV above cc2 at 4 mA).
xmbs1 sb pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs2 sb pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs3 sb pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs4 sb pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc cc2 vbcp sb vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmts1 sa pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmts2 sa pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmts3 sa pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmts4 sa pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtc upper vbcp sa vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* fixed sinks, two bench units a side
* unit sizes of the bias mirrors; larger units hung their capacitance on the bias nodes
xmbk1 bst ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbk2 bst ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtk1 bsta ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtk2 bsta ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load part, irep from four units of the replica diode a side
* It comes out of the cascodes' 7 irep.
xmbf bst vbnf vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmtf bsta vbnf vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Cps's plate on vin, or with boost_off on a low-passed vin
* Both states hold the plate at vin's DC level, so a change of state moves no charge.
* pfets with the gate at vss leave 1 kohm against Cps's 160 kohm at 1 MHz
xpon plate boff vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff plate boff_b vin_lp vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-passed vin, 1 Mohm and 5 pF: 32 kHz
xrlp vin lp_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrlp2 lp_mid vin_lp vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xclp vss vin_lp vss vss sky130_fd_pr__nfet_01v8 w=64 l=10 nf=4 ad=9.28 as=11.14 pd=65.9 ps=79

* boost_off buffer, minimum size
xbo1_n boff_b boost_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbo1_p boff_b boost_off vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbo2_n boff boff_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbo2_p boff boff_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ldo_core
