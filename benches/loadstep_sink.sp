bidlo loadstep_sink: 10 uA to 4 mA and back, the test sink (sink = 1) or the bench's own source (sink = 0) as the load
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

* the bench's own load, 1 us edges, off when the sink is the load
iload vout 0 pwl 0 {10u * (1 - sink)} 20u {10u * (1 - sink)} 21u {4m * (1 - sink)}
+ 41u {4m * (1 - sink)} 42u {10u * (1 - sink)} 62u {10u * (1 - sink)}

* a test sink of its own on vout, with its own bias block, so that its current can be
* measured; it sits on vout in both runs. Its enables are driven as the test logic
* drives them: 10 uA on from the start and beneath 4 mA, 4 mA from 20 us to 41 us.
iibias_sink vin ibias_sink dc 1u
xbias_sink vin 0 ibias_sink 0 vtail_sink vbp_sink vbcp_sink vbcn_sink pref_sink vbnf_sink sink_ref vin 0 ldo_bias
vsense vout sink_out dc 0
v10u drive_10u 0 dc {sink * vdd}
v4m drive_4m 0 pwl 0 0 20u 0 20.005u {sink * vdd} 41u {sink * vdd} 41.005u 0
r10u drive_10u en_10u 200
r1m en_1m 0 200
r4m drive_4m en_4m 200
xsink vin 0 sink_out sink_ref en_10u en_1m en_4m ldo_test_sink

.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels. A Newton
* start, gmin or source stepping can put the xhigh_po ladder on a false point under mismatch.
optran 0 0 0 1u 100u 0
save v(vin) v(vout) @iload[current] i(vsense) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
tran 5n 62u 0 20n
let iload = @iload[current] + i(vsense)
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vin) v(vout) iload v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
.endc
.end
