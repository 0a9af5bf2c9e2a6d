bidlo stability: loop gain by Tian's method at the pass gate and at the feedback tap, load {iload}, observe {observe}
.include ip/ldo.spice

* supply, reference and bias
vvin vin 0 dc {vdd}
vref_drive vref_source 0 dc {vref}
rref vref_source vref 10k
iibias vin ibias dc 1u

* sink enables low, observe switch driven to observe x vin, booster on unless boost_off is set, tester load on tst_out
vlow enable_low 0 dc 0
rsink10u sink_10u enable_low 1k
rsink1m sink_1m enable_low 1k
rsink4m sink_4m enable_low 1k
vobserve observe_drive 0 dc {observe * vdd}
robserve obs_en observe_drive 1k
.param boost_off = 0
vboost boost_drive 0 dc {boost_off * vdd}
rboost boost_off boost_drive 1k
ctester tst_out 0 10p

iload vout 0 dc {iload}
xdut vin 0 vout vref ibias sink_10u sink_1m sink_4m obs_en tst_out boost_off fb_tap fb_in drive gate ldo_analog

* The ladder's res_xhigh_po can settle on a false operating point (fb near -1.5 kV at
* 10 uA with observe closed), so the regulated levels are given as a starting guess.
.nodeset v(vout)=1.2 v(fb_tap)=0.6 v(fb_in)=0.6 v(fb_probe)=0.6

* gate probe: series source towards the pass device, shunt source into the node between
vgate_return gate_probe drive dc 0
vgate_inject gate gate_probe dc 0 ac 0
igate_inject 0 gate_probe dc 0 ac 0

* feedback probe: series source towards the amplifier's input
vfb_return fb_probe fb_tap dc 0
vfb_inject fb_in fb_probe dc 0 ac 0
ifb_inject 0 fb_probe dc 0 ac 0

.control
set num_threads=1

* Every cold operating point is a 100 us power-up from the nodeset levels. A Newton
* start, gmin or source stepping can put the xhigh_po ladder on a false point under mismatch,
* and so did power-up steps of 1 us at ss_cold and 4 mA and of 100 ns at ss_cold and 10 uA.
optran 0 0 0 300n 100u 0
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(vin) v(vout) v(fb_tap) v(fb_in) v(tst_out) v(drive) v(gate) v(xdut.xcore.cc1) v(xdut.xcore.cc2) v(xdut.xcore.fold) v(xdut.xcore.tail)

* gate, voltage injection
alter vgate_inject acmag = 1
ac dec 20 1 1g
let gate_return_v_re = real(v(gate_probe))
let gate_return_v_im = imag(v(gate_probe))
let gate_forward_v_re = real(v(gate))
let gate_forward_v_im = imag(v(gate))

* gate, current injection
alter vgate_inject acmag = 0
alter igate_inject acmag = 1
ac dec 20 1 1g
let gate_return_i_re = real(i(vgate_return))
let gate_return_i_im = imag(i(vgate_return))
let gate_forward_i_re = -real(i(vgate_inject))
let gate_forward_i_im = -imag(i(vgate_inject))

* feedback, voltage injection
alter igate_inject acmag = 0
alter vfb_inject acmag = 1
ac dec 20 1 1g
let fb_return_v_re = real(v(fb_probe))
let fb_return_v_im = imag(v(fb_probe))
let fb_forward_v_re = real(v(fb_in))
let fb_forward_v_im = imag(v(fb_in))

* feedback, current injection
alter vfb_inject acmag = 0
alter ifb_inject acmag = 1
ac dec 20 1 1g
let fb_return_i_re = real(i(vfb_return))
let fb_return_i_im = imag(i(vfb_return))
let fb_forward_i_re = -real(i(vfb_inject))
let fb_forward_i_im = -imag(i(vfb_inject))

* gather the four runs into the last plot
let gate_return_v_re = ac1.gate_return_v_re
let gate_return_v_im = ac1.gate_return_v_im
let gate_forward_v_re = ac1.gate_forward_v_re
let gate_forward_v_im = ac1.gate_forward_v_im
let gate_return_i_re = ac2.gate_return_i_re
let gate_return_i_im = ac2.gate_return_i_im
let gate_forward_i_re = ac2.gate_forward_i_re
let gate_forward_i_im = ac2.gate_forward_i_im
let fb_return_v_re = ac3.fb_return_v_re
let fb_return_v_im = ac3.fb_return_v_im
let fb_forward_v_re = ac3.fb_forward_v_re
let fb_forward_v_im = ac3.fb_forward_v_im
wrdata stability.dat gate_return_v_re gate_return_v_im gate_forward_v_re gate_forward_v_im gate_return_i_re gate_return_i_im gate_forward_i_re gate_forward_i_im fb_return_v_re fb_return_v_im fb_forward_v_re fb_forward_v_im fb_return_i_re fb_return_i_im fb_forward_i_re fb_forward_i_im
.endc
.end
