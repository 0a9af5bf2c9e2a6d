bidlo regulation: output voltage over load current
.include ip/ldo.spice

* supply, reference and bias
vvin vin 0 dc {vdd}
vref_drive vref_source 0 dc {vref}
rref vref_source vref 10k
iibias vin ibias dc 1u

* tester pins held low, tester load on tst_out
vtester tester_low 0 dc 0
rrst tst_rst_n tester_low 1k
rclk tst_clk tester_low 1k
rdin tst_din tester_low 1k
rload tst_load tester_low 1k
ctester tst_out 0 10p

iload vout 0 dc 0
xdut vin 0 vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off ldo
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels, with no Newton
* start, gmin or source stepping. Under mismatch those put the xhigh_po ladder on false
* points (fb at -1.5 kV, vout at 2.3 V), overflow its body expression, or settle the
* no-load point 30 mV low.
optran 0 0 0 1u 100u 0
dc iload 0 4m 50u
set wr_singlescale
set wr_vecnames
wrdata regulation.dat v(vin) v(vout) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
.endc
.end
