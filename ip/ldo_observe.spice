.subckt ldo_observe vin vss vout tst_out en

* enable inverter
* minimum size, drives only the switch gate
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p en_b en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* transmission gate
* at 1.2 V out and 1.5 V in the nfet is nearly off, so the pfet alone sets the
* on-resistance: w/l 107 gives 0.68 kohm at ss_cold against 2 kohm allowed
xsw_p vout en_b tst_out vin sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
* nfet half: carries the low part of the start-up ramp
xsw_n vout en tst_out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends ldo_observe
