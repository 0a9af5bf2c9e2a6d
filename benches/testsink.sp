bidlo testsink: the sink stepped from 10 uA to 4 mA by its enables
.include ip/ldo.spice

* supply and bias current
vvin vin 0 dc {vdd}
iibias vin ibias dc 1u

* bias block for the sink's reference, replica input held at vss
xbias vin 0 ibias 0 vtail vbp vbcp vbcn sink_ref ldo_bias

* output held at 1.2 V, the source's current is the sink current
vout_hold vout 0 dc 1.2

* enables, 10 uA from 1 us, 4 mA from 11 us to 21 us
v10u drive_10u 0 pwl 0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0
v4m drive_4m 0 pwl 0 0 11u 0 11.005u {vdd} 21u {vdd} 21.005u 0
r10u drive_10u en_10u 200
r1m en_1m 0 200
r4m drive_4m en_4m 200

xsink vin 0 vout sink_ref en_10u en_1m en_4m ldo_test_sink

.control
set num_threads=1
option method=gear
tran 5n 25u 0 20n
let isink = -i(vout_hold)
set wr_singlescale
set wr_vecnames
wrdata testsink.dat v(vin) isink v(en_4m) v(en_10u) v(sink_ref) v(xsink.r4m) v(xsink.p4m) v(xsink.g4m) v(xsink.r10u)
echo "enable v(en_4m)" > testsink.txt
.endc
.end
