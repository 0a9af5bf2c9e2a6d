bidlo psrr: supply to output transfer at {iload}, booster on and then off
.include ip/ldo.spice

* supply with the ac stimulus, reference and bias
vvin vin 0 dc {vdd} ac 1
vref_drive vref_source 0 dc {vref}
rref vref_source vref 10k
iibias vin ibias dc 1u

* test enables low as the logic holds them in normal use, tester load on tst_out
vlow enable_low 0 dc 0
rsink10u sink_10u enable_low 1k
rsink1m sink_1m enable_low 1k
rsink4m sink_4m enable_low 1k
robserve obs_en enable_low 1k
ctester tst_out 0 10p

* boost_off pin, low for the first run and raised to vin for the second
.param booster_off = 0
vboost boost_drive 0 dc {booster_off * vdd}
rboost boost_off boost_drive 1k

iload vout 0 dc {iload}
xdut vin 0 vout vref ibias sink_10u sink_1m sink_4m obs_en tst_out boost_off fb fb gate gate ldo_analog
.nodeset v(vout)=1.2 v(fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels. A Newton
* start, gmin or source stepping can put the xhigh_po ladder on a false point under mismatch,
* and so did power-up steps of 1 us at ss_cold and 4 mA (fb near 1.4 kV).
optran 0 0 0 100n 100u 0
set wr_singlescale
set wr_vecnames

* booster on
op
wrdata op.dat v(vin) v(vout) v(fb) v(gate) v(boost_off) v(xdut.xcore.cc1) v(xdut.xcore.cc2) v(xdut.xcore.fold) v(xdut.xcore.tail)
ac dec 20 100 100meg
let gain = mag(v(vout))/mag(v(vin))

* booster off, from a power-up of its own
alterparam booster_off = 1
reset
optran 0 0 0 100n 100u 0
op
wrdata op_off.dat v(vin) v(vout) v(fb) v(gate) v(boost_off) v(xdut.xcore.cc1) v(xdut.xcore.cc2) v(xdut.xcore.fold) v(xdut.xcore.tail)
ac dec 20 100 100meg
let gain_off = mag(v(vout))/mag(v(vin))
let gain = ac1.gain
wrdata psrr.dat gain gain_off
.endc
.end
