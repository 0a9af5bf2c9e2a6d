bidlo testsink: the sink at 10 uA, stepped to 4 mA and back by its enables
.include ip/ldo.spice

* supplies and bias current; the sink has a supply of its own for its idle current
vvin vin 0 dc {vdd}
vsink_supply vin_sink 0 dc {vdd}
iibias vin ibias dc 1u

* bias block for the sink's reference, replica input held at vss, bleed returned to vin
xbias vin 0 ibias 0 vtail vbp vbcp vbcn pref vbnf sink_ref vin 0 ldo_bias

* output held at 1.2 V, the source's current is the sink current
vout_hold vout 0 dc 1.2

* enables as the test logic drives them: 10 uA from 1 us and on beneath 4 mA,
* 4 mA from 11 us to 21 us
v10u drive_10u 0 pwl 0 0 1u 0 1.005u {vdd}
v4m drive_4m 0 pwl 0 0 11u 0 11.005u {vdd} 21u {vdd} 21.005u 0
r10u drive_10u en_10u 200
r1m en_1m 0 200
r4m drive_4m en_4m 200

xsink vin_sink 0 vout sink_ref en_10u en_1m en_4m ldo_test_sink

.control
set num_threads=1
option method=gear
tran 5n 26u 0 20n
let isink = -i(vout_hold)
let isupply = -i(vsink_supply)
set wr_singlescale
set wr_vecnames
wrdata testsink.dat v(vin) isink isupply v(en_4m) v(en_10u) v(sink_ref) v(xsink.g4m) v(xsink.r10u) v(xsink.cref)
echo "enable v(en_4m)" > testsink.txt
echo "beneath v(en_10u)" >> testsink.txt
.endc
.end
