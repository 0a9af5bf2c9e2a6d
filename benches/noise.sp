bidlo noise: output noise density at {iload}
.include ip/ldo.spice

* supply, reference and bias; the reference's source resistor is the bench's, so it is kept silent
vvin vin 0 dc {vdd}
vref_drive vref_source 0 dc {vref} ac 0
rref vref_source vref 10k noisy=0
iibias vin ibias dc 1u

* test enables low as the logic holds them in normal use, tester load on tst_out
vlow enable_low 0 dc 0
rsink10u sink_10u enable_low 1k noisy=0
rsink1m sink_1m enable_low 1k noisy=0
rsink4m sink_4m enable_low 1k noisy=0
rboost boost_off enable_low 1k noisy=0
robserve obs_en enable_low 1k noisy=0
ctester tst_out 0 10p

iload vout 0 dc {iload}
xdut vin 0 vout vref ibias sink_10u sink_1m sink_4m obs_en tst_out boost_off fb fb gate gate ldo_analog
.nodeset v(vout)=1.2 v(fb)=0.6

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels. A Newton
* start, gmin or source stepping can put the xhigh_po ladder on a false point under mismatch.
optran 0 0 0 1u 100u 0
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(vin) v(vout) v(fb) v(gate) v(xdut.xcore.cc1) v(xdut.xcore.cc2) v(xdut.xcore.fold) v(xdut.xcore.tail)

* The kit's poly body is a behavioural resistor, which ngspice keeps silent; only the heads
* make noise. One ladder unit's head and body resistance let the post scale the heads' noise.
let head_ladder = @r.xdut.xladder.xrt1.rend1[resistance]
let body_ladder = (v(xdut.xladder.xrt1.t1) - v(xdut.xladder.xrt1.t2)) / @r.xdut.xladder.xrt1.rend1[i]
let head_soft = @r.xdut.xsoft.xr1.rend1[resistance]
wrdata poly.dat head_ladder body_ladder head_soft

* every device's own spectrum is kept, so that the ladder's share can be read
noise v(vout) vref_drive dec 10 10 10meg 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
