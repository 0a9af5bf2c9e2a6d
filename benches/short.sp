bidlo short: vout shorted to vss through 1 Ohm from 20 us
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

* 1 Ohm from vout to vss, its conductance ramped in over 1 us from 20 us
vshort short_on 0 pwl 0 0 20u 0 21u 1
bshort vout 0 i = v(vout) * v(short_on)

.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels, as in the
* regulation bench, to keep the xhigh_po ladder off its false points.
optran 0 0 0 1u 100u 0
save v(vin) vvin#branch v(vout) v(short_on) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
tran 10n 60u 0 20n
let isupply = -i(vvin)
let ishort = v(vout) * v(short_on)
let conductance = v(short_on)
set wr_singlescale
set wr_vecnames
wrdata short.dat v(vin) v(vout) isupply ishort conductance v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
.endc
.end
