bidlo modes: boost_off toggled at no load, a load ramp from 0 to 4 mA over 1 ms, boost_off toggled at 4 mA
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

* boost_off from a tester pin, high for 30 us at no load and again at 4 mA
* The no-load toggle comes before the ramp, so that no second slow ramp back down is needed.
vboost boost_drive 0 pwl 0 0 10u 0 10.01u {vdd} 40u {vdd} 40.01u 0
+ 1090u 0 1090.01u {vdd} 1120u {vdd} 1120.01u 0
rboost boost_off boost_drive 1k

iload vout 0 pwl 0 0 70u 0 1070u 4m 1150u 4m
xdut vin 0 vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off ldo
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels. A Newton
* start, gmin or source stepping can put the xhigh_po ladder on a false point under mismatch.
optran 0 0 0 1u 100u 0
save v(vin) v(vout) @iload[current] v(boost_off) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)

* 100 ns steps at most, ten to a microsecond, through the 1 ms ramp
tran 20n 1150u 0 100n
let iload = @iload[current]
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(vin) v(vout) iload v(boost_off) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
.endc
.end
