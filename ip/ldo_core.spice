.subckt ldo_core vin vss vout fb vref_int irep vtail vbp vbcp vbcn drive gate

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

* compensation, 0.98 pF each at tt once drawn
* the fast pair's damping falls as 1 / Cc, and the no-load outer margin grows as Cc squared
* 21.55 um a side gives 0.94 pF; the extraction adds 40 fF between the plates
* top plate on the cascode node, so that the met3 plate's own capacitance falls on vout
xcc1 cc1 vout sky130_fd_pr__cap_mim_m3_1 w=21.55 l=21.55
xcc2 cc2 vout sky130_fd_pr__cap_mim_m3_1 w=21.55 l=21.55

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
.ends ldo_core
