Design failures
===============

Each entry records a failure met while the circuit was designed, its cause and its fix.

Test sink reference starved at ss_cold
--------------------------------------

The sink's reference route switch was a single NMOS (0.42/0.15) and ran below threshold at ss_cold.
The reference fell to 0.65 uA and the 4 mA leg to 3.33 mA.
The switch is now a transmission gate.

Test sink mirror ratio
----------------------

Legs built from fingers of unequal width put the mirrors 13% and 9% high (4.90 mA at tt).
Every leg is now a repetition of one unit device.

Test sink PMOS stage headroom
-----------------------------

The PMOS diode of the reference path, at w/l of 5, needed 1.3 V at ss_cold and left 0.2 V for the NMOS copy that feeds it (about -7% of current).
It was widened to w/l of 20.

Model failure of narrow long NMOS at ss
---------------------------------------

An nfet_01v8 of w = 0.42 um and l = 20 um stops ngspice at the ss corner ("Pclm is not positive").
The weak devices use l = 10 or 15 um.

Abrupt release of the test sink
-------------------------------

Strong pull-downs on the sink's gates dropped 4 mA in about 50 ns when a level was deselected.
Weak stacks of eight devices in series (about 0.3 uA) now discharge the gates, which gives a fall of 0.8 to 1.0 us.

Observe switch resistance
-------------------------

The switch's PMOS at w = 8 um measured 1.37 kOhm at ss_cold against an estimate of 0.5 kOhm.
It was widened to w = 16 um, which gives 0.68 kOhm.

Numerical ringing in the test sink bench
----------------------------------------

Trapezoidal integration made the sink current alternate by about 2 uA after its release.
The testsink bench uses Gear integration.

False operating point in the stability bench
--------------------------------------------

At tt, 10 uA and observe closed, the operating point put fb at -1473 V, a false solution of the res_xhigh_po model.
The operating check of the post refused it.
The stability bench now gives ngspice a nodeset of 1.2 V on vout and 0.6 V on fb.

Gate capacitance without overlap
--------------------------------

The gate capacitances that the BSIM instance reports leave out overlap (cgd about 0 against 0.25 fF/um for nfet_01v8), so gm/ID tables built from them gave too small a Miller capacitance.
The tables take cgg, cgs and cgd from small-signal AC runs instead.

gm/ID curves that are not single-valued
---------------------------------------

Short pfet_01v8 devices at ff_hot, and long PMOS devices near threshold, give a gm/ID that rises and falls again with VGS.
The table lookup steps over dips of less than 5% and ends its range at a larger one.

Test logic co-simulation runs once a process
--------------------------------------------

Icarus's engine in d_cosim can start only once per ngspice process.
A second analysis in the same deck prints "This VVP simulation has already run and can not be reused" and leaves the logic dead with its outputs low, and ngspice still exits 0.
Every deck that contains the test logic runs exactly one analysis, and the AC benches use the ldo_analog subcircuit, which has no logic.
