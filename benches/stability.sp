bidlo stability: loop gain at the feedback tap by Tian's method, load {iload}, observe {observe}
.include ip/ldo.spice

* supply, reference and bias
vvin vin 0 dc {vdd}
vref_drive vref_source 0 dc {vref}
rref vref_source vref 10k
iibias vin ibias dc 1u

* sink enables low, observe switch driven to observe x vin, tester load on tst_out
vlow enable_low 0 dc 0
rsink10u sink_10u enable_low 1k
rsink1m sink_1m enable_low 1k
rsink4m sink_4m enable_low 1k
vobserve observe_drive 0 dc {observe * vdd}
robserve obs_en observe_drive 1k
ctester tst_out 0 10p

iload vout 0 dc {iload}
xdut vin 0 vout vref ibias sink_10u sink_1m sink_4m obs_en tst_out fb_tap fb_in gate gate ldo_analog

* The ladder's res_xhigh_po can settle on a false operating point (fb near -1.5 kV at
* 10 uA with observe closed), so the regulated levels are given as a starting guess.
.nodeset v(vout)=1.2 v(fb_tap)=0.6 v(fb_in)=0.6 v(probe)=0.6
* source stepping: gmin stepping can land on a false operating point of the xhigh_po ladder
.option gminsteps=0

* probe: series source towards the amplifier's input, shunt source into the node between
vreturn probe fb_tap dc 0
vinject fb_in probe dc 0 ac 1
iinject 0 probe dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(vin) v(vout) v(fb_tap) v(fb_in) v(tst_out) v(gate) v(xdut.xcore.cc1) v(xdut.xcore.cc2) v(xdut.xcore.fold) v(xdut.xcore.tail)

* voltage injection
ac dec 20 1 1g
let return_v_re = real(v(probe))
let return_v_im = imag(v(probe))
let forward_v_re = real(v(fb_in))
let forward_v_im = imag(v(fb_in))

* current injection
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 1g
let return_v_re = ac1.return_v_re
let return_v_im = ac1.return_v_im
let forward_v_re = ac1.forward_v_re
let forward_v_im = ac1.forward_v_im
let return_i_re = real(i(vreturn))
let return_i_im = imag(i(vreturn))
let forward_i_re = -real(i(vinject))
let forward_i_im = -imag(i(vinject))
wrdata stability.dat return_v_re return_v_im forward_v_re forward_v_im return_i_re return_i_im forward_i_re forward_i_im
.endc
.end
