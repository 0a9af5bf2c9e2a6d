.subckt ldo_test_sink vin vss vout isink en_10u en_1m en_4m

* enable inverters, minimum size
xi10u_n en_10u_b en_10u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi10u_p en_10u_b en_10u vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1m_n en_1m_b en_1m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1m_p en_1m_b en_1m vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4m_n en_4m_b en_4m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4m_p en_4m_b en_4m vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load, bias block to the sink
cw_isink isink vss 20f

* The 1 mA and 4 mA legs start their ramps from the 10 uA leg's reference (r10u, cref),
* which the test logic keeps on beneath them, so it has settled before they are enabled.

* 10 uA leg and reference
* route switch, carries 1 uA only
xs10u_n isink en_10u cref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10u_p isink en_10u_b cref vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* follower replica, five units at 1 uA, lvt for headroom at 1.5 V
xfr cref cref r10u vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 pF holds cref while a follower kicks its leg
xccref cref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* reference diode at 0.5 uA per square, about a 25th of the legs' density; l=4 against mismatch
* in weak inversion
xd10u r10u r10u vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ten times xd10u, 10 uA
xm10u vout r10u vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
* off pull-down, weak
xk10u r10u en_10u_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp current, 2 uA while the sink is in use
* twice xd10u
xnr pbias r10u vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt for headroom at 1.5 V; l=6 keeps the mirror out of weak inversion against mismatch
xpr pbias pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 mA leg
* ramp current switch, lvt because its source sits near 0.9 V
xsa4m g4m en_4m_b a4m vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror of xpr, 2 uA
xpa4m a4m pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 160 units, 4 mA at about 12.5 uA per square
xm4m vout g4m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=160 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 3.8 pF with the gates, which sets the 0.8 us edge at 2 uA
xc4m g4m vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* diode of ten leg units in series, connected while the leg is on; the leg
* carries about 2000 times its current
xsd4m g4m en_4m d4m_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4m_1 d4m_0 g4m d4m_1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_2 d4m_1 g4m d4m_2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_3 d4m_2 g4m d4m_3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_4 d4m_3 g4m d4m_4 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_5 d4m_4 g4m d4m_5 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_6 d4m_5 g4m d4m_6 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_7 d4m_6 g4m d4m_7 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_8 d4m_7 g4m d4m_8 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_9 d4m_8 g4m d4m_9 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4m_10 d4m_9 g4m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick: pulls the gate up to r10u in 30 to 50 ns, where the leg carries about 3%,
* so the ramp starts at the enable. w/l 16 against xfr's 10, so it still passes 1.6 uA
* there; the switch passes the kick's tens of uA.
xfs4m f4m en_4m_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf4m f4m cref g4m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* release current, half of xd10u, 0.5 uA
xkp4m k4m r10u vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xks4m g4m en_4m_b k4m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* six in series hold the gate low once the reference is off; 0.35 to 0.7 uA at 0.9 V,
* so the fall stays controlled when every enable drops at once
xh4m_1 g4m en_4m_b h4m_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4m_2 h4m_1 en_4m_b h4m_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4m_3 h4m_2 en_4m_b h4m_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4m_4 h4m_3 en_4m_b h4m_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4m_5 h4m_4 en_4m_b h4m_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4m_6 h4m_5 en_4m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 1 mA leg
* ramp current switch, lvt because its source sits near 0.9 V
xsa1m g1m en_1m_b a1m vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror of xpr, 2 uA
xpa1m a1m pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 38 units, 1 mA at about 12.5 uA per square
xm1m vout g1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=38 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 3.4 pF with the gates, which sets the 0.8 us edge at 2 uA
xc1m g1m vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* diode of ten leg units in series, connected while the leg is on; the leg
* carries about 500 times its current
xsd1m g1m en_1m d1m_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1m_1 d1m_0 g1m d1m_1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_2 d1m_1 g1m d1m_2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_3 d1m_2 g1m d1m_3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_4 d1m_3 g1m d1m_4 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_5 d1m_4 g1m d1m_5 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_6 d1m_5 g1m d1m_6 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_7 d1m_6 g1m d1m_7 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_8 d1m_7 g1m d1m_8 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_9 d1m_8 g1m d1m_9 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1m_10 d1m_9 g1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick: pulls the gate up to r10u in 30 to 50 ns, where the leg carries about 3%,
* so the ramp starts at the enable. w/l 16 against xfr's 10, so it still passes 1.6 uA
* there; the switch passes the kick's tens of uA.
xfs1m f1m en_1m_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1m f1m cref g1m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* release current, half of xd10u, 0.5 uA
xkp1m k1m r10u vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xks1m g1m en_1m_b k1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* six in series hold the gate low once the reference is off; 0.35 to 0.7 uA at 0.9 V,
* so the fall stays controlled when every enable drops at once
xh1m_1 g1m en_1m_b h1m_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1m_2 h1m_1 en_1m_b h1m_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1m_3 h1m_2 en_1m_b h1m_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1m_4 h1m_3 en_1m_b h1m_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1m_5 h1m_4 en_1m_b h1m_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1m_6 h1m_5 en_1m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ldo_test_sink
