.subckt ldo_pins vin vss tst_rst_n tst_clk tst_din tst_load boost_off

* pull-downs, under 7 uA at a high pin, so a 1 kohm tester drive loses under 7 mV
xpd_rst tst_rst_n vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_clk tst_clk vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_din tst_din vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_load tst_load vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_boost boost_off vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load, pad to the pull-down
cw_boost boost_off vss 20f
.ends ldo_pins
