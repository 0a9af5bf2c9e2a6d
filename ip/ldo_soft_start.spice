.subckt ldo_soft_start vref vref_int vss

* 229 kohm and 9.8 pF: 2.25 us at tt, 2.9 us at ss_cold, 1.7 us at ff_hot
* The capacitor is large because the pair's 0.21 pF of gate couples the tail
* node into vref_int; at 1 pF a load step left a 20 mV error that decayed with
* the filter's own 2 us and pushed settling to 7 us.
xr1 vref mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=15.6
xr2 mid vref_int vss sky130_fd_pr__res_xhigh_po w=0.35 l=15.6
xc1 vref_int vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends ldo_soft_start
