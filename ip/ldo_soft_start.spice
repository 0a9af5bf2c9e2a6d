.subckt ldo_soft_start vin vss vref vref_int pref armed

* filter, 229 kohm and 9.8 pF: 2.25 us at tt, 2.9 us at ss_cold, 1.7 us at ff_hot
* The pair's 0.21 pF of gate couples the tail's swing into vref_int, and 9.8 pF keeps
* that kick to a few mV while the filter holds vref_int during start-up.
xr1 vref mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=15.6
xr2 mid vref_int vss sky130_fd_pr__res_xhigh_po w=0.35 l=15.6
xc1 vref_int vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* hand-over timer, four pref units in series into a MOS capacitor
* About 60 nA into 4 pF closes the switch 22 to 35 us after the supply starts, once the
* output is up at every corner. The pair's kick after a load step then decays through
* the reference's own source, where the filter's 2.25 us set the settling to 0.1 %.
* The stack carries no current once timer reaches vin.
xmt1 t1 pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 t2 pref t1 vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 t3 pref t2 vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 timer pref t3 vin sky130_fd_pr__pfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct vss timer vss vss sky130_fd_pr__nfet_01v8 w=32 l=15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* buffer; armed also holds the bias's start-up floor on
* L 2 in the first stage limits the crossbar current while timer ramps through it;
* the wide pfet puts its threshold near 0.37 vin
xi1n armed timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p armed timer vin vin sky130_fd_pr__pfet_01v8 w=1.26 l=2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi2n up armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p up armed vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hand-over switch across the filter
* 2/0.3 leaves 1.5 kohm at tt and 8.8 kohm at ss and 1.5 V, below the reference's 10 kohm source
xsw vref up vref_int vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ldo_soft_start
