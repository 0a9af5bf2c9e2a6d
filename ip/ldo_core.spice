.subckt ldo_core vin vss vout fb vref_int irep vtail vbp vbcp vbcn drive gate

* input pair, fb on the mirror side
* 100 um2 each for 1.5 mV offset sigma of the pair, L 0.5 for gm/ID near 19 at 7 uA
* bulk on the tail: with the bulk at vin the well couples vin into vref_int and PSRR at 100 kHz fell to 13 dB
xm1a fold fb tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xm1b cc1 vref_int tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* tail, four units of the vtail diode: 0.5 uA idle, 14 uA at 4 mA
* lvt so the tail keeps 0.2 V over vdsat at ss_cold, 1.5 V and 4 mA
xm0a tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0b tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0c tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0d tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current sinks, wide-swing mirror of the fold branch
* 144 um2 a side for 0.8 mV offset sigma; W/L 4 keeps vdsat at 0.16 V at 15 uA
xm2a1 fold mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2a2 fold mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2a3 fold mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2a4 fold mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2b1 cc1 mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2b2 cc1 mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2b3 cc1 mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2b4 cc1 mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* nmos cascodes, lvt so that vbcn from a regular diode leaves the sinks 0.17 to 0.24 V
* W/L 6.7 for gm near 28 uS idle, which sets the complex pair at no load
xm3a mirror vbcn fold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b drive vbcn cc1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos cascodes, lvt: a regular pfet needs 1.3 V of vsg at ss_cold and does not fit under 1.5 V
xm4a mirror vbcp upper vin sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4b drive vbcp cc2 vin sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos sources, two units of the vbp diode each
* 200 um2 a side for 0.5 mV offset sigma; regular vt for its lower mismatch
xm5a1 upper vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5a2 upper vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b1 cc2 vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b2 cc2 vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation, 1.58 pF each: crossover 3.6 MHz at 4 mA, 58 to 60 degrees at no load (tt)
xcc1 vout cc1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcc2 vout cc2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* pass device, 640 um in 8 um fingers
* 4 mA at vsd 0.3 V with vsg 1.1 V at ss_cold; L 0.18 holds leakage to 0.6 uA at vsg 0.2 V at ff_hot
xmp1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp2 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp3 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp4 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp5 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp6 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp7 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp8 vout gate vin vin sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* replica, 1/800 of the pass width; the narrow finger runs 1.36 times denser at 4 mA
xmr irep gate vin vin sky130_fd_pr__pfet_01v8 w=0.8 l=0.18 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* wire loads
* gate: 640 um of poly strap and the route to the amplifier
cwgate gate vss 50f
* fb: route from the ladder tap to the pair
cwfb fb vss 20f
.ends ldo_core
