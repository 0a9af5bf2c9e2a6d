.subckt ldo_ladder vout fb vss

* upper half, eight units interleaved with the lower half's in the layout
* 3.2 x 60.5 um units: 37.6 kohm each, 1550 um2 a half for a 0.25 % ratio error at 3 sigma
xrt1 vout t1 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrt4 t3 t4 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrt5 t4 t5 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrt6 t5 t6 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrt7 t6 t7 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrt8 t7 fb vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5

* lower half
xrb1 fb b1 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrb2 b1 b2 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrb3 b2 b3 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrb4 b3 b4 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrb5 b4 b5 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrb6 b5 b6 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrb7 b6 b7 vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5
xrb8 b7 vss vss sky130_fd_pr__res_xhigh_po w=3.2 l=60.5

* feed-forward, 0.29 pF: R_top Cff = R_bottom (C_poly + C_input) with the pair's input in place
* (the tail follows fb, so the pair loads fb with less than its cgs); 0.4 pF overshot by 1.6 dB at 10 MHz
xcff vout fb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends ldo_ladder
