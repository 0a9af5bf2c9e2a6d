Design failures
===============

Each entry records a failure met while the circuit was designed, its cause and its fix.

False operating point in the replica clamp
------------------------------------------

With a res_xhigh_po resistor as the replica clamp, the whole macro converged with irep at -435 V and vout unregulated.
The clamp is a res_high_po resistor, whose kit model is linear.

PMOS mirror load without headroom
---------------------------------

With a PMOS current-mirror load of pfet_01v8 (threshold near 1.1 V at ss_cold) the mirror node sat at 0.14 V, and vout rose 18 mV at 1.5 V and 4 mA.
The amplifier now mirrors at its NMOS sinks, its PMOS sources are biased from vbp, and its PMOS cascodes are low-threshold devices.

Series clamp on a weak-inversion reference
------------------------------------------

A series PMOS clamp in the replica path cut the replica current to 1.7 uA at 4 mA.
It was replaced by the resistor clamp.

Phase margin of 45 degrees at no load
-------------------------------------

The loop's complex pair at no load scales with the square root of the cascode gm times the pass gm, so scaling the tail and the cascodes together did not move it.
The tail floor was lowered to 0.5 uA and the cascode branches carry a fixed extra 1 uA.

Feed-forward capacitor too small, then too large
------------------------------------------------

A Cff of 0.2 pF left the divider lagging and cut the 4 mA crossover to 2.6 MHz.
A Cff of 0.4 pF overshot the divider by 1.6 dB near 10 MHz at ss_cold, once it was measured with the amplifier's input in place, because the tail follows fb and the pair loads fb with less than its gate-source capacitance.
Cff is 0.29 pF.

Load-step settling of 7 us
--------------------------

The tail node moves with the adaptive tail current and couples through the pair's gate-source and gate-bulk capacitance into vref_int, which then decayed with the 1 pF soft-start capacitor's own time constant.
The soft start became 229 kOhm and 9.8 pF, with the same time constant.

PSRR at 100 kHz of 13 dB
------------------------

With the input pair's well at vin, the well capacitance coupled vin into vref_int.
The pair's bulk is on the tail.

Late start-up and fb below ground
---------------------------------

About 5 pF of source gates held vbp at vin during the supply ramp, so the amplifier woke only at 10 us, the tail collapsed and pulled fb to -0.136 V.
The fixed current into the vbp diode was doubled.

Kit binning with several fingers
--------------------------------

A kit device with nf above 1 picks its model bin by the total width but is evaluated at W/nf.
A device of w = 4 um and nf = 2 at L of 3.5 to 4 um gave a fatal negative vsat.
Fingers are used only where W/nf is at least 7 um.

False operating points of the ladder in the benches
---------------------------------------------------

Dynamic gmin stepping settled 2 of 60 mismatch runs of the regulation bench with fb at 1.7 kV and vout at -0.76 V, a false solution of the res_xhigh_po model.
The operating check of the post refused them.
Every bench whose first operating point is the regulated one now turns gmin stepping off, so that ngspice uses source stepping, which found the regulated point in every run.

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
