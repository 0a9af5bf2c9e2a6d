bidlo system: start-up, then the tester's words for 10 uA, observe, 4 mA with observe, and zeros
.include ip/ldo.spice

* supply ramp, reference present from t = 0, bias current ramping with the supply
vvin vin 0 pwl 0 0 10u {vdd}
vref_drive vref_source 0 pwl 0 0 10n {vref}
rref vref_source vref 10k
iibias vin ibias pwl 0 0 10u 1u

* tester, 5 MHz bursts after reset is released at 25 us
* The words are 0001 (10 uA) from 26 us, 1001 (observe, 10 uA) from 36 us,
* 1011 (observe, 4 mA) from 51 us and 0000 from 66 us, msb first. Observe is
* closed in a word of its own and settles for 14 us before the load step.
* Data changes on the falling clock edge, and the fifth rising edge of each
* burst comes with tst_load high to apply the word.
vrst rst_drive 0 pwl 0 0 25u 0 25.003u {vdd}
vclk clk_drive 0 pwl 0 0
+ 26.1u 0 26.103u {vdd} 26.2u {vdd} 26.203u 0 26.3u 0 26.303u {vdd} 26.4u {vdd} 26.403u 0
+ 26.5u 0 26.503u {vdd} 26.6u {vdd} 26.603u 0 26.7u 0 26.703u {vdd} 26.8u {vdd} 26.803u 0
+ 26.9u 0 26.903u {vdd} 27u {vdd} 27.003u 0
+ 36.1u 0 36.103u {vdd} 36.2u {vdd} 36.203u 0 36.3u 0 36.303u {vdd} 36.4u {vdd} 36.403u 0
+ 36.5u 0 36.503u {vdd} 36.6u {vdd} 36.603u 0 36.7u 0 36.703u {vdd} 36.8u {vdd} 36.803u 0
+ 36.9u 0 36.903u {vdd} 37u {vdd} 37.003u 0
+ 51.1u 0 51.103u {vdd} 51.2u {vdd} 51.203u 0 51.3u 0 51.303u {vdd} 51.4u {vdd} 51.403u 0
+ 51.5u 0 51.503u {vdd} 51.6u {vdd} 51.603u 0 51.7u 0 51.703u {vdd} 51.8u {vdd} 51.803u 0
+ 51.9u 0 51.903u {vdd} 52u {vdd} 52.003u 0
+ 66.1u 0 66.103u {vdd} 66.2u {vdd} 66.203u 0 66.3u 0 66.303u {vdd} 66.4u {vdd} 66.403u 0
+ 66.5u 0 66.503u {vdd} 66.6u {vdd} 66.603u 0 66.7u 0 66.703u {vdd} 66.8u {vdd} 66.803u 0
+ 66.9u 0 66.903u {vdd} 67u {vdd} 67.003u 0
vdin din_drive 0 pwl 0 0
+ 26.6u 0 26.603u {vdd} 26.8u {vdd} 26.803u 0
+ 36u 0 36.003u {vdd} 36.2u {vdd} 36.203u 0 36.6u 0 36.603u {vdd} 36.8u {vdd} 36.803u 0
+ 51u 0 51.003u {vdd} 51.2u {vdd} 51.203u 0 51.4u 0 51.403u {vdd} 51.8u {vdd} 51.803u 0
vload load_drive 0 pwl 0 0
+ 26.8u 0 26.803u {vdd} 27u {vdd} 27.003u 0
+ 36.8u 0 36.803u {vdd} 37u {vdd} 37.003u 0
+ 51.8u 0 51.803u {vdd} 52u {vdd} 52.003u 0
+ 66.8u 0 66.803u {vdd} 67u {vdd} 67.003u 0
rrst rst_drive tst_rst_n 200
rclk clk_drive tst_clk 200
rdin din_drive tst_din 200
rload load_drive tst_load 200

* tester load on tst_out
ctester tst_out 0 10p

xdut vin 0 vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off ldo

.control
set num_threads=1
tran 10n 80u 0 20n
let isupply = -i(vvin)
set wr_singlescale
set wr_vecnames
wrdata system.dat v(vin) v(vout) v(tst_out) v(xdut.obs_en) isupply v(xdut.sink_10u) v(xdut.sink_4m) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
echo "observe v(xdut.obs_en)" > system.txt
echo "window 22e-6 24e-6 reset" >> system.txt
echo "window 33e-6 35.9e-6 sink10u" >> system.txt
echo "window 48e-6 50.9e-6 observe10u" >> system.txt
echo "window 62e-6 65.9e-6 sink4m" >> system.txt
echo "window 76e-6 80e-6 zeros" >> system.txt
echo "step 51e-6 65.9e-6" >> system.txt
* the tester's sink reading (procedure step 6): the supply current at 4 mA less that at 10 uA, observe closed in both
echo "reading observe10u sink4m" >> system.txt
.endc
.end
