bidlo dropout: power-up, 40 us in dropout at 1.1 V and 4 mA, back to {vdd} at no load, then a 4 mA release in 2 ns
.include ip/ldo.spice

* power-up in 10 us, down to 1.1 V at 4 mA, back up to vdd at no load
* At ss_cold the replica's tens of nA take about 50 us to charge the bias after the power-up,
* so the first step waits 150 us.
vvin vin 0 pwl 0 0 10u {vdd} 160u {vdd} 170u 1.1 215u 1.1 225u {vdd}
vref_drive vref_source 0 pwl 0 0 10n {vref}
rref vref_source vref 10k
iibias vin ibias pwl 0 0 10u 1u

* tester pins held low, tester load on tst_out
vtester tester_low 0 dc 0
rrst tst_rst_n tester_low 1k
rclk tst_clk tester_low 1k
rdin tst_din tester_low 1k
rload tst_load tester_low 1k
ctester tst_out 0 10p

* 4 mA through the dropout, then 4 mA again and its release in 2 ns
iload vout 0 pwl 0 0 150u 0 151u 4m 210u 4m 211u 0 290u 0 291u 4m 310u 4m 310.002u 0

xdut vin 0 vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off ldo

.control
set num_threads=1
save v(vin) vvin#branch v(vout) @iload[current] v(xdut.xanalog.vbnf) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
* the power-up starts from zero with no operating point: at t = 0 the kit's xhigh_po soft-start
* resistors found a false point in 3 of 30 seeds at ss_cold (inner nodes near -185 V, vref_int at -2 V)
tran 10n 390u 0 50n uic
let isupply = -i(vvin)
let iload = @iload[current]
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(vin) isupply v(vout) iload v(xdut.xanalog.vbnf) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
.endc
.end
