bidlo open_bias: power-up with the bias current at {bias} A, then 10 uA and a 10 uA to 4 mA step with 1 us edges
.include ip/ldo.spice

* supply ramp, reference present from t = 0, ibias source at {bias} (0: the pin left open)
vvin vin 0 pwl 0 0 10u {vdd}
vref_drive vref_source 0 pwl 0 0 10n {vref}
rref vref_source vref 10k
iibias vin ibias pwl 0 0 10u {bias}

* tester pins held low, tester load on tst_out
vtester tester_low 0 dc 0
rrst tst_rst_n tester_low 1k
rclk tst_clk tester_low 1k
rdin tst_din tester_low 1k
rload tst_load tester_low 1k
ctester tst_out 0 10p

* no load until {hold}, 10 uA for 100 us, then 4 mA for 40 us
iload vout 0 pwl 0 0 {hold} 0 {hold + 1u} 10u {hold + 100u} 10u {hold + 101u} 4m
+ {hold + 141u} 4m {hold + 142u} 10u {hold + 182u} 10u
xdut vin 0 vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off ldo

.csparam stop = {hold + 182u}
.csparam step_limit = {step}

.control
set num_threads=1
save v(vin) vvin#branch v(vout) @iload[current] v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
tran 10n $&stop 0 $&step_limit
let isupply = -i(vvin)
let iload = @iload[current]
set wr_singlescale
set wr_vecnames
wrdata open_bias.dat v(vin) v(vout) isupply iload v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
.endc
.end
