.subckt ldo_bias vin vss ibias irep vtail vbp vbcp vbcn isink

* bench current
* unit nfet 2/6 for all fixed mirrors; four units take the 1 uA
xn0a ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0b ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0c ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0d ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed pmos reference, 0.25 uA
* unit pfet 2/3.5, L off the 4 um bin edge where the kit's vsat goes negative
xn1 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 pref pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test sink reference, four units: 1 uA, off while the sink's switch is open
xp1a isink pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b isink pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1c isink pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1d isink pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sum diode: a 0.25 uA floor plus the replica current
xp2 vbn pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica clamp, 100 kohm: about (vin - 0.9 V) / 100 kohm, which bites at 4 mA only at ss_cold
* res_high_po because the xhigh_po model found a second operating point here with irep at -435 V
xr1 irep vbn vss sky130_fd_pr__res_high_po w=0.35 l=102

* tail bias, half the sum into the lvt diode; the tail is four units, so twice the sum
xn3 vtail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp4 vtail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos source bias, half the sum plus a fixed 0.5 uA
* the fixed part keeps 1.25 uA in each cascode at no load for the loop's complex pair,
* and pulls vbp off vin early in a supply ramp, where 5 pF of source gates hold it up
xn6 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn7a vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn7b vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos cascode bias, a quarter of the source current
* regular-vt diode against lvt cascodes; W 1.5 sets the sinks' vds to 0.17 V idle, 0.24 V at 4 mA
xp5 vbcn vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn4 vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pmos cascode bias, the same quarter
* long lvt diode for 0.15 V across the sources at tt, 0.17 V at ff_hot where the gate sits 0.29 V below vin
xn5 vbcp vbcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp6 vbcp vbcp vin vin sky130_fd_pr__pfet_01v8_lvt w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends ldo_bias
