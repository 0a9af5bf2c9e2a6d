bidlo startup: supply ramp from 0 to {vdd} in 10 us
.include ip/ldo.spice

* supply ramp, reference present from t = 0, bias current ramping with the supply
vvin vin 0 pwl 0 0 10u {vdd}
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

iload vout 0 dc 0
xdut vin 0 vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off ldo

.control
set num_threads=1
save v(vin) v(vout) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
tran 10n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
.endc
.end
