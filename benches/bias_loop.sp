bidlo bias loop: replica bias loop broken at irep by Tian's method, outer loop open above 10 mHz, load {iload}
.include ip/ldo.spice

* supply, reference and bias
vvin vin 0 dc {vdd}
vref_drive vref_source 0 dc {vref}
rref vref_source vref 10k
iibias vin ibias dc 1u

* test enables, observe and boost_off low, tester load on tst_out
vlow enable_low 0 dc 0
rsink10u sink_10u enable_low 1k
rsink1m sink_1m enable_low 1k
rsink4m sink_4m enable_low 1k
rboost boost_off enable_low 1k
robserve obs_en enable_low 1k
ctester tst_out 0 10p

iload vout 0 dc {iload}

* the macro's analog leaves as ldo_analog wires them, with irep split at the core's port
xsoft vin 0 vref vref_int pref armed ldo_soft_start
xbias vin 0 ibias irep_bias vtail vbp vbcp vbcn pref vbnf isink vout armed ldo_bias
xcore vin 0 vout fb_in vref_int irep_core vtail vbp vbcp vbcn ibias pref vbnf boost_off gate gate ldo_core
xladder vout fb_tap 0 ldo_ladder
xcap vout 0 ldo_output_cap
xsink vin 0 vout isink sink_10u sink_1m sink_4m ldo_test_sink
xobs vin 0 vout tst_out obs_en ldo_observe

* The outer loop holds the operating point at DC and is open above 10 mHz, where fb_in
* is grounded through 1 F against 1 GH from the tap, as in dropout, at start-up and with
* the gate parked near vin.
lfb fb_tap fb_in 1e9
cfb fb_in 0 1

.nodeset v(vout)=1.2 v(fb_tap)=0.6 v(fb_in)=0.6 v(vref_int)=0.6 v(gate)={vdd - 0.6} v(vbnf)=0.4 v(irep_probe)=0.4
+ v(xladder.t1)=1.125 v(xladder.t2)=1.05 v(xladder.t3)=0.975 v(xladder.t4)=0.9 v(xladder.t5)=0.825 v(xladder.t6)=0.75 v(xladder.t7)=0.675
+ v(xladder.b1)=0.525 v(xladder.b2)=0.45 v(xladder.b3)=0.375 v(xladder.b4)=0.3 v(xladder.b5)=0.225 v(xladder.b6)=0.15 v(xladder.b7)=0.075

* irep probe: series source towards the core's replica, shunt source into the node between
vrep_return irep_probe irep_core dc 0
vrep_inject irep_bias irep_probe dc 0 ac 0
irep_inject 0 irep_probe dc 0 ac 0

.control
set num_threads=1

* A power-up through optran would end with the 1 F still at its nodeset level, so the
* operating point is a Newton start. Even with the gate, the bias and the ladder's taps in
* the nodesets the xhigh_po ladder settles with fb or vout far outside the rails in about
* one seed in 30, which then fails the operating check and gives no figure.
set wr_singlescale
set wr_vecnames
op
let irep = i(vrep_return)
wrdata op.dat v(vin) v(vout) v(fb_tap) v(fb_in) v(gate) v(irep_probe) v(vbnf) v(xcore.cc1) v(xcore.cc2) v(xcore.fold) v(xcore.tail) irep

* voltage injection
alter vrep_inject acmag = 1
ac dec 10 10m 100meg
let return_v_re = real(v(irep_probe))
let return_v_im = imag(v(irep_probe))
let forward_v_re = real(v(irep_bias))
let forward_v_im = imag(v(irep_bias))
set voltage_run = $curplot

* current injection
alter vrep_inject acmag = 0
alter irep_inject acmag = 1
ac dec 10 10m 100meg
let return_i_re = real(i(vrep_return))
let return_i_im = imag(i(vrep_return))
let forward_i_re = -real(i(vrep_inject))
let forward_i_im = -imag(i(vrep_inject))

let return_v_re = {$voltage_run}.return_v_re
let return_v_im = {$voltage_run}.return_v_im
let forward_v_re = {$voltage_run}.forward_v_re
let forward_v_im = {$voltage_run}.forward_v_im
wrdata bias_loop.dat return_v_re return_v_im forward_v_re forward_v_im return_i_re return_i_im forward_i_re forward_i_im
.endc
.end
