.subckt ldo_output_cap vout vss
xc1 vss vout vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ldo_output_cap
