bidlo observe: output seen through the closed observe switch into the tester load
.include ip/ldo.spice

* supply, reference and bias
vvin vin 0 dc {vdd}
vref_drive vref_source 0 dc {vref}
rref vref_source vref 10k
iibias vin ibias dc 1u

* sink enables held low, observe enable raised at 2 us
vlow enable_low 0 dc 0
rsink10u sink_10u enable_low 1k
rsink1m sink_1m enable_low 1k
rsink4m sink_4m enable_low 1k
rboost boost_off enable_low 1k
vobserve observe_drive 0 pwl 0 0 2u 0 2.005u {vdd}
robserve observe_drive obs_en 200

* tester load
ctester tst_out 0 10p

iload vout 0 dc 10u
xdut vin 0 vout vref ibias sink_10u sink_1m sink_4m obs_en tst_out boost_off fb fb gate gate ldo_analog
.nodeset v(vout)=1.2 v(fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels. A Newton
* start, gmin or source stepping can put the xhigh_po ladder on a false point under mismatch.
optran 0 0 0 1u 100u 0
tran 10n 12u 0 20n
set wr_singlescale
set wr_vecnames
wrdata observe.dat v(vin) v(vout) v(tst_out) v(obs_en) v(fb) v(gate) v(xdut.xcore.cc1) v(xdut.xcore.cc2) v(xdut.xcore.fold) v(xdut.xcore.tail)
.endc
.end
