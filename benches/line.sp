bidlo line: supply edges from 1.5 to 1.95 V and back in 1 us at {iload}
.include ip/ldo.spice

* supply, reference and bias
* The edges span the specification's supply range at every corner, so vin sets its own levels.
* It still powers up at {vdd}, the corner's supply, and falls to 1.5 V over 20 us, 20 times
* slower than an edge. Each edge is followed by 20 us, twice what the output needs to settle within
* 50 uV at ss_cold and 4 mA.
vvin vin 0 pwl 0 {vdd} 20u 1.5 30u 1.5 31u 1.95 51u 1.95 52u 1.5 72u 1.5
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

iload vout 0 dc {iload}
xdut vin 0 vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off ldo
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels. A Newton
* start, gmin or source stepping can put the xhigh_po ladder on a false point under mismatch.
optran 0 0 0 1u 100u 0
save v(vin) v(vout) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
tran 10n 72u 0 20n
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vin) v(vout) v(xdut.fb) v(xdut.gate) v(xdut.xanalog.xcore.cc1) v(xdut.xanalog.xcore.cc2) v(xdut.xanalog.xcore.fold) v(xdut.xanalog.xcore.tail)
echo "edge 30e-6" > line.txt
echo "edge 51e-6" >> line.txt
.endc
.end
