bidlo overload: load sweep from 0 to 200 mA, past the output's regulation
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

xdut vin 0 vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off ldo

* The swept sink turns resistive below 0.2 V, as a transistor sink would, so that the
* sweep can run past the pass device's limit without forcing vout below vss.
iset 0 load_set dc 0
rset load_set 0 1
vsense vout sink dc 0
bsink sink 0 i = v(load_set) * min(1, max(v(sink), 0) / 0.2)

.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels, as in the
* regulation bench, to keep the xhigh_po ladder off its false points.
optran 0 0 0 1u 100u 0
dc iset 0 200m 0.5m
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(vin) v(vout) iload v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
.endc
.end
