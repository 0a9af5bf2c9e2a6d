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

* the reference current charges the selected leg's ramp node, a diode near weak
* inversion with a mim cap on its gate, so the leg current rises as a logistic
* with a 10 to 90% time of about 4.4 C n Ut / I. The cap is high where Ut is low
* (ss_cold) and low where Ut is high (ff_hot), which holds the edge within 5%.

* 10 uA leg
* route switch, carries 1 uA only
xs10u_n isink en_10u r10u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10u_p isink en_10u_b r10u vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ramp diode, w/l 2 keeps 1 uA near weak inversion
xd10u r10u r10u vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4.6 pF with the gates sets the 0.8 us edge at 1 uA
xc10u r10u vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* ten ramp diode units, 10 uA, l=2 against dibl at the 1.2 V drain
xm10u vout r10u vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off pull-down, weak, as the 10 uA release needs no ramp
xk10u r10u en_10u_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 1 mA leg
* route switch, carries 1 uA only
xs1m_n isink en_1m r1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1m_p isink en_1m_b r1m vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ramp diode, w/l 2 keeps 1 uA near weak inversion
xd1m r1m r1m vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4.6 pF with the gates sets the 0.8 us edge at 1 uA
xc1m r1m vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* ten ramp diode units, 10 uA
xnb1m p1m r1m vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w/l 20 keeps the drain of xnb1m above 0.3 V at ss_cold
xpc1m p1m p1m vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* twice xpc1m, 20 uA
xpd1m g1m p1m vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* leg unit as a diode, 20 uA at 0.3 V overdrive
xnd1m g1m g1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 units, 1 mA
xm1m vout g1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release of the 1 mA leg
* eight in series sink about 0.3 uA, so the fall is a mirror of the rise.
* l stays at 15 because w=0.42 l=20 fails the model's parameter check at ss.
xk1m_1 r1m en_1m_b k1m_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1m_2 k1m_1 en_1m_b k1m_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1m_3 k1m_2 en_1m_b k1m_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1m_4 k1m_3 en_1m_b k1m_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1m_5 k1m_4 en_1m_b k1m_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1m_6 k1m_5 en_1m_b k1m_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1m_7 k1m_6 en_1m_b k1m_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1m_8 k1m_7 en_1m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four in series hold the leg off once released, too weak to cut the fall short
xgk1m_1 g1m en_1m_b gk1m_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk1m_2 gk1m_1 en_1m_b gk1m_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk1m_3 gk1m_2 en_1m_b gk1m_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk1m_4 gk1m_3 en_1m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 4 mA leg
* route switch, carries 1 uA only
xs4m_n isink en_4m r4m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4m_p isink en_4m_b r4m vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ramp diode, w/l 2 keeps 1 uA near weak inversion
xd4m r4m r4m vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4.6 pF with the gates sets the 0.8 us edge at 1 uA
xc4m r4m vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* ten ramp diode units, 10 uA
xnb4m p4m r4m vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w/l 20 keeps the drain of xnb4m above 0.3 V at ss_cold
xpc4m p4m p4m vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* twice xpc4m, 20 uA
xpd4m g4m p4m vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* leg unit as a diode, 20 uA at 0.3 V overdrive
xnd4m g4m g4m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 units, 4 mA
xm4m vout g4m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=200 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release of the 4 mA leg
* eight in series sink about 0.3 uA, so the fall is a mirror of the rise.
* l stays at 15 because w=0.42 l=20 fails the model's parameter check at ss.
xk4m_1 r4m en_4m_b k4m_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4m_2 k4m_1 en_4m_b k4m_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4m_3 k4m_2 en_4m_b k4m_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4m_4 k4m_3 en_4m_b k4m_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4m_5 k4m_4 en_4m_b k4m_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4m_6 k4m_5 en_4m_b k4m_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4m_7 k4m_6 en_4m_b k4m_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4m_8 k4m_7 en_4m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four in series hold the leg off once released, too weak to cut the fall short
xgk4m_1 g4m en_4m_b gk4m_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk4m_2 gk4m_1 en_4m_b gk4m_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk4m_3 gk4m_2 en_4m_b gk4m_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk4m_4 gk4m_3 en_4m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ldo_test_sink
