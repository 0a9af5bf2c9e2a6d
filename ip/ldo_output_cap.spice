.subckt ldo_output_cap vout vss

* 13 devices of 100/10 um in 10 um fingers: 100.2 pF at 1.2 V (tt)
* L 10 keeps the channel's RC corner above 100 MHz
xc1 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc2 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc3 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc4 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc5 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc6 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc7 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc8 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc9 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc10 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc11 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc12 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xc13 vss vout vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
.ends ldo_output_cap
