.subckt ldo_bias vin vss ibias irep vtail vbp vbcp vbcn pref vbnf isink bleed armed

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

* output bleed, 7.75 uA from vout
* keeps the pass device near 10 uA at no load, so its gm holds the no-load output pole
* above the crossover; four units of 7.75 nfet 2/6 widths
xn9a bleed ibias vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=6 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xn9b bleed ibias vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=6 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xn9c bleed ibias vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=6 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xn9d bleed ibias vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=6 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58

* replica current diode, four units
* short devices so the node stays fast at the nA that the replica carries at no load
* clamp, 100 kohm: about (vin - 0.9 V) / 100 kohm, which bites at 4 mA only at ss_cold
* res_high_po because the xhigh_po model found a second operating point here with irep at -435 V
xr1 irep vbn vss sky130_fd_pr__res_high_po w=0.35 l=102
xn2a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2c vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2d vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica low-pass, 100 kohm and 2 pF
* The amplifier's sources answer the replica at once and its sinks only through the mirror,
* so above the mirror pole the replica path stiffens the pass gate. A fixed 0.8 MHz corner
* keeps it out of the loop's crossover from 100 uA to 1 mA without slowing start-up.
xr2 vbn vbnf vss sky130_fd_pr__res_high_po w=0.35 l=102
xcf vbnf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* tail bias: the tail, four units of the diode, carries 6 irep plus a 0.38 uA floor
* the floor is three bench units in series, widened to 2.3 um; it sets the no-load crossover
* and the start-up slew, which the drawn pair's well capacitance on tail slowed by 3%
xn3a vtail vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3b vtail vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3c vtail vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3d vtail vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3e vtail vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3f vtail vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn7a vtail ibias nt1 vss sky130_fd_pr__nfet_01v8 w=2.3 l=6 nf=1 ad=0.667 as=0.667 pd=4.88 ps=4.88
xn7b nt1 ibias nt2 vss sky130_fd_pr__nfet_01v8 w=2.3 l=6 nf=1 ad=0.667 as=0.667 pd=4.88 ps=4.88
xn7c nt2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=6 nf=1 ad=0.667 as=0.667 pd=4.88 ps=4.88
* start-up floor, two more floor units while the soft start is armed
* The output slews at the idle tail over Cc1 + Cc2, which is slowest at ss_cold and
* 1.5 V. The extra floor holds until the soft start's timer trips, 22 us or more after
* the supply starts.
xn7s vtail ibias ns1 vss sky130_fd_pr__nfet_01v8 w=2.3 l=6 nf=1 ad=0.667 as=0.667 pd=4.88 ps=4.88
xn7u ns1 ibias ns2 vss sky130_fd_pr__nfet_01v8 w=2.3 l=6 nf=1 ad=0.667 as=0.667 pd=4.88 ps=4.88
xn7w ns2 armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp4 vtail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos source bias: each source, four units of the diode, carries 7 irep plus 1 uA
* 48 uA in each cascode at 4 mA, which damps the inner loop
xn6a vbp vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn6b vbp vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn6c vbp vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn6d vbp vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn6e vbp vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn6f vbp vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn6g vbp vbnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn8 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up kick on vbp
* The sources' 3 pF of gate pull vbp up with a rising supply faster than the bench unit can
* pull it down, so the sources, cascodes and sinks woke only near 1.4 V, after the lvt tail.
* The tail then charged fold, and its discharge through the pair took fb below ground.
* A copy of the tail's diode current lifts kick, which pulls vbp down, until vbcn is awake
* and holds kick low. It costs 0.1 uA at no load.
* xpk is one tail unit, so it carries a quarter of the tail: 0.1 uA idle, about 10 uA at 4 mA.
* xnk at W/L 10 outpulls the bench unit on vbp many times over once kick is up.
* xnr at W/L 2 holds kick near 0.1 V against those 10 uA, where xnk is off.
xpk kick vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnk vbp kick vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnr kick vbcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos cascode bias, a quarter of the cascode current
* regular-vt diode against lvt cascodes; W/L 1.5 sets the sinks' vds to 0.15 V idle, 0.22 V at 4 mA
xp5 vbcn vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn4 vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pmos cascode bias, the same quarter
* lvt diode at W/L 4: 0.15 V across the sources idle, where ff_hot leaves the gate 0.3 V below vin,
* and 0.4 V at 4 mA, where the gate is low
xn5 vbcp vbcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp6 vbcp vbcp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ldo_bias
