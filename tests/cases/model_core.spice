* a small ldo_core in the extraction's form: one finger a role, drain and source either way round
.subckt ldo_core vin vss vout fb vref_int irep vtail vbp vbcp vbcn ibias pref vbnf boost_off drive gate
X0 vin gate vout vin sky130_fd_pr__pfet_01v8 w=8 l=0.18
X1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.18
X2 repd gate vin vin sky130_fd_pr__pfet_01v8 w=1.2 l=0.18
X3 irep vref_int repd vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X4 tail vtail vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=4
X5 fold fb tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X6 tail vref_int n7 tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X7 vss n9 fold vss sky130_fd_pr__nfet_01v8 w=11.25 l=3
X8 n7 n9 vss vss sky130_fd_pr__nfet_01v8 w=11.25 l=3
X9 n9 vbcn fold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X10 n7 vbcn drive vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X11 n9 vbcp n12 vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X12 drive vbcp n13 vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X13 n12 vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=2
X14 vin vbp n13 vin sky130_fd_pr__pfet_01v8 w=10 l=2
X15 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X16 n7 vout sky130_fd_pr__cap_mim_m3_1 l=21.55 w=21.55
X17 n13 vout sky130_fd_pr__cap_mim_m3_1 l=21.55 w=21.55
X18 drive vbcn n20 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X19 n21 vbcn n9 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X20 n20 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=6
X21 vss ibias n21 vss sky130_fd_pr__nfet_01v8 w=2 l=6
X22 n20 n23 sky130_fd_pr__cap_mim_m3_1 l=22.23 w=22.23
X23 n23 boff vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
X24 n25 boff_b n23 vin sky130_fd_pr__pfet_01v8 w=2 l=0.15
X25 vin n26 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
X26 n25 n26 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
X27 vss n25 vss vss sky130_fd_pr__nfet_01v8 w=64 l=10
X28 n13 vbcp n29 vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5
X29 n29 pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=3.5
X30 n31 vbcp n12 vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5
X31 vin pref n31 vin sky130_fd_pr__pfet_01v8 w=2 l=3.5
Cw0 n7 vout 40f
Cw1 n13 vout 30f
Cw2 n7 tail 25f
Cw3 drive gate 5f
Cw4 drive vss 12f
Cw5 n20 n23 8f
.ends ldo_core
