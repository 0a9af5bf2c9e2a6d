bidlo ladder_ac: feedback divider loaded by the error amplifier's input pair
.include ip/ldo.spice

* the output is held by the bench, so the amplifier's own response never reaches the tap
vvin vin 0 dc {vdd}
vout_drive vout 0 dc 1.2 ac 1
vref_drive vref_source 0 dc {vref}
rref vref_source vref 10k
iibias vin ibias dc 1u

* test enables low, tester load on tst_out
vlow enable_low 0 dc 0
rsink10u sink_10u enable_low 1k
rsink1m sink_1m enable_low 1k
rsink4m sink_4m enable_low 1k
rboost boost_off enable_low 1k
robserve obs_en enable_low 1k
ctester tst_out 0 10p

xdut vin 0 vout vref ibias sink_10u sink_1m sink_4m obs_en tst_out boost_off fb fb gate gate ldo_analog
* the replica's ac current is shunted, so that only the divider and the pair's input load are seen
cshunt xdut.irep 0 1
* The bench holds vout and the 1 F shunt rules out a power-up start, so every tap of the
* ladder gets a starting guess. Gmin stepping can land the xhigh_po ladder on a false point.
.nodeset v(fb)=0.6
.nodeset v(xdut.xladder.t1)=1.125 v(xdut.xladder.t2)=1.05 v(xdut.xladder.t3)=0.975 v(xdut.xladder.t4)=0.9 v(xdut.xladder.t5)=0.825 v(xdut.xladder.t6)=0.75 v(xdut.xladder.t7)=0.675
.nodeset v(xdut.xladder.b1)=0.525 v(xdut.xladder.b2)=0.45 v(xdut.xladder.b3)=0.375 v(xdut.xladder.b4)=0.3 v(xdut.xladder.b5)=0.225 v(xdut.xladder.b6)=0.15 v(xdut.xladder.b7)=0.075
.option gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(gate) v(xdut.xcore.tail) v(fb) @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] 
wrdata op.dat v(vin) v(vout) v(fb) v(gate) v(xdut.xcore.cc1) v(xdut.xcore.cc2) v(xdut.xcore.fold) v(xdut.xcore.tail)
ac dec 20 1k 100meg
let ratio = v(fb)/v(vout)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata ladder_ac.dat ratio_re ratio_im
.endc
.end
