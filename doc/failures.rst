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
A deck with a DC sweep followed by a transient also hung at ss_cold, with ngspice waiting on a lock and using no CPU, so the overload and short runs are separate decks.

Stability probe that saw only the outer loop
--------------------------------------------

The first stability bench broke the loop at fb only, where the outer loop's gain is below 1 at the frequency of the fast loop through Cc1, Cc2 and the pass gate.
It read 51 to 88 degrees while the loop broken at the pass gate had 9.5 degrees at 4 mA (crossover 44.5 MHz), and a 5% load step at 4 mA rang for about nine cycles at 45 MHz.
The gate is now a pair of ports (drive and gate) joined in the top, and the stability bench breaks the loop at both places and reports the worse margin.

Cascode current against supply rejection
----------------------------------------

Damping the fast pair needs cascode gm of about 1.2 gmp (Cc1 + Cc2)^2 / (c1 CL).
With the cascode branches at 12 times the replica current (80 uA at 4 mA) and 640 um of pass device, the gate break read 46 to 62 degrees, but the nmos stack's output resistance fell with the current and PSRR at 1 kHz and 4 mA fell to 41 dB at ss_cold.
The pass device grew to 960 um, which damps the fast pair with its own gate capacitance and leaves the nmos stack 0.45 V at ss_cold and 4 mA, and the cascode gain came down to 7.
PSRR at 1 kHz is then 47 dB at ss_cold.

Replica path stiffening the pass gate
-------------------------------------

The amplifier's sources answer a change of the replica current at once, while its sinks follow only through the mirror.
Above the mirror pole a falling gate therefore drives current back into the gate, which cost 10 to 15 degrees at 100 uA to 1 mA and raised the load-step undershoot to 250 mV.
A capacitor on the replica diode restored the margin but left the diode node slow at the nA that the replica carries at light load, so the bias lagged the load step and start-up at ss_cold took 23 us.
The replica diode now stays fast and a fixed 100 kohm and 2 pF low-pass feeds the tail and source mirrors.

Replica share at no load
------------------------

The replica's drain sat at 0.05 to 0.1 V, so at no load it saw 1.4 to 1.8 V against the pass device's 0.3 to 0.75 V, and short-channel DIBL tripled its share of the current.
The idle tail at ff_hot reached 1.2 uA and the no-load margin fell to 46 degrees.
A cascode with its gate on vref_int holds the replica's drain near vout.

Replica with a larger finger
----------------------------

A 1:200 and a 1:400 replica were tried to cut the replica's threshold mismatch, with the mirror gains scaled to keep the bias at 4 mA.
Both lost the replica's excess share at light load, which speeds the amplifier in the first 100 ns of the load step, and the undershoot at ff_hot rose to 165 and 157 mV.
The replica stays at 1:800.

Start-up slew
-------------

With Cc1 + Cc2 near 2 pF the output rises during start-up at the tail floor over Cc1 + Cc2, because the pass device carries only about 20 uA then and the replica adds little.
A tail floor of 0.25 uA gave 0.1 V/us and 23 us of settling at ss_cold.
The floor is 0.33 uA (three bench units in series).
A floor of 0.5 uA pulled fb 0.1 V below ground as the tail woke and took the no-load margin at ff_hot to 44 degrees.

Dynamic tail boost from vout
----------------------------

A capacitor from vout to the tail bias was tried to speed the amplifier on a falling output.
It modulated the tail at the loop's crossover and cost up to 15 degrees at light load at ff_hot, and the undershoot grew, so it was removed.

False operating points under mismatch
-------------------------------------

Source stepping from the regulated guess still failed under mismatch.
At tt and 1.5 V, 2 of 200 samples stopped with "out of range for ^" in the res_xhigh_po body, one converged with vout at 2.26 V and one with fb at -1475 V, and 7 converged 19 to 30 mV low at no load, which the operating check cannot tell from a real offset.
The stability bench also found points with tst_out at -0.37 V, or with the return ratio at -180 degrees, at ss_cold and at two crossings.
Every bench that starts from the regulated point now takes its operating point as a 100 us power-up from the guessed levels (optran with no Newton start, gmin or source stepping), and 1200 regulation samples over the three corners and both supplies gave a valid figure.
The ladder's AC bench holds vout, so it keeps source stepping with a guess on every ladder tap.

Tester's step on a parked gate
------------------------------

The word for observe and 4 mA followed the word for 10 uA, so the 10 pF tester load pulled vout down as the load stepped.
The 10 uA leg was released at once while the 4 mA leg's ramp node needed 2.2 to 3.4 us to reach threshold, and vout fell 190 to 220 mV.
The 10 uA leg now stays on beneath the higher levels, each upper leg's gate is lifted to the start of its ramp within 50 ns of its enable, and the system bench closes the switch in a word of its own and waits before the 4 mA word.

Implant and wide-metal spacing in the first layout
--------------------------------------------------

The input pair's gate straps, one per unit, each had their own npc layer, and the gaps of 0.24 um between them broke npc.2 (0.27 um).
Each row now carries one npc band on each side.
The pass device's first vout and vin met3 plates stood 0.3 um apart, which wide met3 does not allow (m3.3d, 0.4 um).

Plate capacitance of the MIM capacitors
---------------------------------------

Magic extracts 41 fF between a 22 um MIM's met4 top plate and its met3 bottom plate beyond the kit's capacitor model, so Cc1 and Cc2 came out 4% large on the extracted core.
The capacitors are now 21.55 um a side, which gives 0.94 pF in the model and 0.98 pF with the extracted plate capacitance.

Start-up slowed by the pair's well
----------------------------------

On the extracted core the start-up at ss_cold and 1.5 V took 20.29 us, then 20.09 us with the smaller capacitors, against 20 us.
The output slews at the tail current over Cc1 and Cc2, and the drawn pair's n-well (tail to vss, 55 fF of the tail's 149 fF) must follow fb up at half the output's rate, which took 3% of the idle tail.
A start-up boost was tried first: a pfet with its gate on vout that added 0.5 uA to the tail while vout was below about vtail - 0.55 V.
It gained only 0.36 us at 1.5 V, where it opens only below 0.45 V of output, and at 1.8 and 1.95 V its extra current charged fold and tail before the sinks were awake, so that their discharge through the pair pulled fb to -0.19 V and the bench's check refused the run.
The tail floor was then raised from 0.33 to 0.38 uA (the three floor units widened from 2 to 2.3 um), which gave 18.1 us and costs 1.4 degrees of the no-load margin at ff_hot (46.6 degrees).

Sinks asleep while the tail wakes
---------------------------------

With the raised floor, the whole sign-off refused the start-up at tt at every supply and the system bench at tt, because fb went to -0.10 to -0.12 V, and the schematic core did the same (-0.119 V at tt and 1.5 V).
During the supply ramp the sources' 3 pF of gate pulled vbp up with vin faster than the bench unit (0.17 uA) could pull it down, so the sources, both cascodes and the sinks stayed off until vin reached about 1.4 V.
The low-threshold tail was on from about 0.6 V, and with no sink it charged fold and tail to 0.77 V.
When the sinks woke, that charge ran through the pair in 0.3 us and pulled fb below ground through the pair's gate capacitance.
Three remedies were tried on the way.
A switch that held the floor off until vbcn woke removed the dip, but the 2.7 pF of tail gates then took 2.5 us to come down to their level from the floor alone, and the output stalled.
A fixed 0.08 uA in the pmos cascode's bias diode woke the cascodes earlier but not the sources, and left -0.08 V.
A kick on vbp then woke the bias near 1 V: 0.45 pF from vin lifted the gate of a pull-down on vbp while the supply rose, and vbcn held it off once awake.
It removed the dip, but the capacitor made the operating point fragile: one mismatch sample at ss_cold and 1.95 V in each of two runs of 30 samples never finished its power-up or its DC sweep (over 12 minutes against 5 s), with and without a diode on the gate.
The kick is now static: a copy of the tail's diode current lifts the pull-down's gate, and vbcn holds it low once the bias is awake.
It costs 0.1 uA at no load, all 180 regulation samples finish, and fb stays above -0.021 V in the start-up at every corner and supply.
The kick alone does not shorten the start-up at ss_cold (20.4 us with the 0.33 uA floor and the capacitive kick), because the output still slews at the tail over Cc1 and Cc2, so the raised floor stays.

Phase margin under mismatch at ff_hot
-------------------------------------

Thirty seeds of the stability bench at ff_hot, with no load and at 10 uA, gave a worst phase margin of 43.0 degrees against 46.4 nominal, and 10 of 112 cases fell below 45 degrees.
At no load the replica sets about half of the tail, and its threshold mismatch moves the tail and with it the crossover.
In 2 of the 30 seeds the loop broken at fb started at -180 degrees, so that with the outer loop open the replica bias loop alone was positive feedback. The likely path is the replica current reaching drive through an imbalance between the source and sink mirrors, which mismatch sets; it was not traced further.
The closed loop stays stable there, since the break at the pass gate reads 43.7 to 47 degrees in those seeds.
A 12 uA bleed, which raises the pass device's current at no load and its output pole, gained 1.5 degrees nominal (47.9 degrees) for 4 uA of quiescent current, which would miss the 20 uA stretch row, so it was not kept.
With the 1:200 and 1:400 replicas of the earlier attempts, which raised the undershoot at ff_hot past its limit, the item stands as out of reach.

Booster branch taken from the output sinks
------------------------------------------

The first booster took one of the four output sink units (gate on the mirror node) onto its own injection node, so that it cost no current.
The loop then lost about 2 degrees at every corner and load (44.5 degrees at ff_hot with no load, schematic), and with two units 3 to 5 degrees and 2 dB of PSRR at 1 kHz at ss_cold and 4 mA.
A unit on the mirror node carries its share of the fold's signal, and through the booster's node, whose pole lies near 1 MHz at no load, that share reaches the pass gate late.
A fifth sink and source unit on each side kept the fold balanced but still lost 1.2 degrees at ff_hot with no load and 1.2 dB of PSRR at 1 kHz at ss_cold, because the extra branch current at 4 mA lowers the amplifier's gain.
With ideal quiet sinks in place of the mirror units the margin came back, so the booster's sinks are biased from ibias and vbnf, not from the mirror node.

Booster branch on one side only
-------------------------------

Extra sources into cc2 balanced by the booster's sinks alone, with nothing added on the fold side, took PSRR at 1 kHz and 4 mA at ss_cold to 42 dB (against 46 dB allowed) and at 10 uA to 47 dB.
The extra sources' own supply sensitivity had no twin on the fold side to cancel it.
The booster's branch now stands on both sides, the twin without Cps.

Booster's fixed current and the no-load margin
----------------------------------------------

Fixed sinks of 0.5 uA that take their current out of the cascode branches, with no source of their own, cost nothing in quiescent current but halve the cascodes' current at no load, and the margin at ff_hot with no load fell to 43.4 degrees.
A tail floor lowered from 0.38 to 0.31 uA won it back (45.4 degrees) but pushed the start-up at ss_cold and 1.5 V to 20.5 us and the undershoot at ff_hot to 145.6 mV.
Sources and sinks of four times the unit area, for matching, cost 1.5 degrees at ff_hot with no load; with the bias mirrors' own unit sizes the cost is 0.6 degrees. Private ideal bias diodes in place of pref and ibias won back 0.4 and 0.7 degrees of it, an RC between them none, and the cause was not traced further.

Booster's sources awake before the cascodes
-------------------------------------------

With the fixed sources on pref the start-up at ss_cold and 1.5 V took 20.5 us against 18.3 us without the booster.
pref sits at vss until vin clears a pfet threshold, so the booster's pref units pushed cc2 and the pass gate up to vin while vbcn, and with it the nmos cascodes, was still asleep, and the output started 2 us late.
Holding pref at vin from the start-up kick did not help, because the kick node reaches only 0.3 to 0.4 V, and sinks fed from a diode on pref made it 21.9 us.
Each side's fixed sources now feed through an lvt cascode on vbcp, which stays off until the bias wakes (18.0 us).
Wider injection cascodes on vbcn also slowed the bias's wake (18.8 us with 10/2 and 20.2 us with 20/4), so they are 5/1.

Booster at 10 uA
----------------

At 10 uA the loop crosses over near 1 MHz and the rejection rests on the booster alone.
The booster's injection node has a pole at its cascode's gm over Cps, near 1.3 MHz with 0.5 uA, while Cc2's current reaches the pass gate through the pmos cascode's node at 3 to 4 MHz, so the two currents differ in phase at 1 MHz, and the rejection stays near 14 dB however Cps is sized (0.9 to 1.3 pF gave 12 to 14 dB at tt).
An ideal booster bias of 1 uA gave 19.9 dB at tt, and each doubling of the booster's current gained about 6 dB, so 20 dB at every corner needs about 1.5 uA in the booster's branch and as much again in its twin, beyond the 1.2 uA that the budget gives it.
The attempts are kept in the design review table (R30).
A capacitor 0.7 pF larger at high load, the published regulator's two-level adaptation, lowered the rejection at 4 mA from 61 to 31.5 dB at tt, because this booster's current, and with it its speed, already grows with the load through irep.
So the booster has no comparator and no second part.

Settling set by the soft start
------------------------------

After the 10 uA to 4 mA step the output sat 4.5 to 7.7 mV above its loaded level and decayed with the soft start's own 2.25 us, so the settling to 3 mV took 3.1 to 3.3 us and to 1.2 mV 4.7 to 6.1 us.
The tail swings about 0.2 V with the adaptive tail, and the pair's 0.21 pF of gate couples that swing into vref_int, which the filter holds at 229 kOhm.
A filter of two thirds of the resistance shortened the settling (1.1 to 2.3 us) but kept the same kick and its slow tail.
A timer in the soft start (four pref units in series charging 4 pF of nfet gate) now closes a switch across the filter 22 to 35 us after the supply starts, once the output is up, and vref_int sits on the reference's own source from then on.
The first timer, with half the capacitance and a first inverter of equal widths, closed at 18.6 us at ss_cold and 1.5 V, while the output was still 1 mV from its level, so its capacitor was doubled and its threshold raised to about 0.37 vin.
The switch costs 0.5 degrees of the no-load margin at ff_hot and 6 to 10 dB of the booster's rejection at 1 MHz and 4 mA at tt and ff_hot, and gains 2.7 dB of rejection at 1 kHz at ss_cold.

Margins at the worst corners
----------------------------

The undershoot was 144.1 mV at ff_hot and 147.4 mV at ff, 70 C and 1.5 V on the extracted core, and the no-load phase margin at ff_hot 45.75 degrees, against design targets of 135 mV and 50 degrees.
In the first 0.1 us of the load edge the gate moves only through Cc1 and Cc2, by about (Cc1 + Cc2) / C_gate for each volt at the output, and Cc2's current cut off the pmos cascode at its 1.5 uA of idle current, so that Cc2 stopped helping.
The output capacitor hardly moves the undershoot (16 units in place of 13 moved it by 0.2 mV) and trades the no-load margin against the margin at 4 mA, and so do Cc1 and Cc2.
The attempts, on the schematic core (undershoot at ff, 70 C and 1.5 V; phase margin at ff_hot with no load; at ss_cold and 4 mA):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change
     - Undershoot, mV
     - No load, deg
     - 4 mA, deg
     - Other cost
   * - Cc1 and Cc2 1.2 times the area
     - 123.1
     - 51.6
     - 43.3
     - PSRR at 1 MHz, 4 mA and tt 42.3 dB against 55.6, since Cc2 no longer matches Cps
   * - Cc1 alone, then Cc2 alone, 1.2 times
     - 128.3 / 131.0
     - 48.7 / 49.2
     - 46.4 / 45.8
     -
   * - Cc 1.2 times, six source units a side, 6.75 uA bleed
     - 117.2
     - 52.7
     - 49.7
     - PSRR at 1 kHz at ss_cold 44.9 dB, start-up 20.07 us
   * - pmos cascodes 200 um wide
     - +6
     - -1.2
     - +1.5
     -
   * - 1 uA of fixed source current a side
     - 131.0
     - 47.7
     - 49.3
     -
   * - Cc1 1.25 times, 1 uA a side, 7.5 uA bleed
     - 122.1
     - 50.8
     - 45.9
     - start-up 18.1 us

The last was kept, with Cc1 drawn as a 26.95 by 21.55 um rectangle in Cc2's height, and a bleed of 7.75 uA.
The soft start's hand-over took 0.5 degrees of the no-load margin at ff_hot, and 7.5 uA left 49.85 degrees on the extracted core, so the bleed went back up by a quarter of a microamp (50.0 degrees, 19.78 uA at tt).
A Cc1 of 28.5 um gained 0.9 degrees more, but the operating point of the stability bench at ss_cold and 4 mA then started the output at -0.74 V, so it was not kept.

Start-up slewed by the larger Cc1
---------------------------------

With Cc1 at 1.17 pF the start-up at ss_cold and 1.5 V took 19.48 us on the extracted core, 0.5 us inside the row, against 18.9 us before.
The output rises at the idle tail's current over Cc1 + Cc2 (0.14 V/us at ss_cold), and a higher tail floor costs the no-load margin at ff_hot (R22).
Two more floor units on vtail, switched by the soft start's armed signal, now raise the floor only until the timer trips, and the start-up takes 13.3 us at worst with a peak of 1.219 V.

Bias loop under mismatch
------------------------

Lowering the sources' floor to 0.45 uA, so that the sources and the tail follow one law, cut the seeds in which the bias loop alone is regenerative only from 22 to 17 at tt and ss_cold, took the undershoot at ff_hot to 157.9 mV and the no-load margin there to 41.8 degrees (extracted core), and was reverted.
The bench that breaks the bias loop at irep finds the spread mostly in the booster's fixed units, whose mismatch does not follow the tail's law while the pair's rebalancing does.
Units of nine times the area removed every regenerative seed at tt and ff_hot in a schematic trial, but larger booster units cost no-load margin (booster's fixed current, above), so the booster's units were left at the bias mirrors' size, and the runs through dropout and release show that the regulator does not latch.

Cc1 drawn larger than Cc2
-------------------------

The compensation calls for Cc1 and an equal Cc2.
Cc1 had been widened alone, to 1.17 pF (a 26.95 by 21.55 um MIM), for the design's own targets of undershoot and no-load margin at ff_hot, while Cc2 stayed at 0.94 pF as Cps's twin, so Cc1 / Cc2 came out at 1.25 as drawn and extracted.
No row compared the two, and the model bench read the two MIM capacitors on vout in the order in which the extracted netlist lists them, Cc2 first, so the model had carried Cc1's size as Cc2 and Cc2's as Cc1 (0.99 and 1.22 pF at tt) while its undershoot still agreed with the transistors' within 0.7%; its test core had two equal capacitors.
The row cc_equal now holds Cc1 / Cc2 from the model bench, each MIM with its extracted plate-edge coupling to vout, within 0.95 to 1.05, and the model takes Cc1 as the capacitor on the nmos cascode's source, with tests that list two unequal capacitors in both orders.

The loop's margins follow Cc1 + Cc2, while Cps grows with Cc2 and the booster lags its current at 10 uA, so each choice of equal capacitors trades the rejection at 10 uA against the no-load margin at ff_hot and the undershoot.
Equal capacitors were run on the schematic core, with Cps at Cc2 plus 60 fF (``signoff sim signoff/bidlo.toml BENCH --corner C --schematic``):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Cc1 and Cc2 (pF)
     - PSRR at 1 MHz, 10 uA, ss_cold (dB)
     - phase margin, no load, ff_hot, observe closed (deg)
     - undershoot at ff_hot (mV)
   * - 1.17 and 0.94, as drawn before
     - 14.82
     - 50.54
     - 120.7
   * - 0.94 each
     - 14.07
     - 47.04
     - 131.1
   * - 1.0 each
     - 13.70
     - 48.94
     - 126.3
   * - 1.03 each
     - 13.54
     - 49.74
     - 124.3
   * - 1.05 each
     - 13.38
     - 50.62
     - 122.3

1.05 pF each kept the margins as they were but took 1.4 dB from the rejection at 10 uA, near a tenth of that row's figure, and 0.94 pF each lost 3.5 degrees at ff_hot with no load.
1.0 pF each (22.21 um squares, Cps 22.87 um) was kept and drawn.
On the extracted core (``make check``) Cc1 / Cc2 is 1.000, the phase margin is 48.4 degrees at worst (ff_hot, no load; it was 47.6 at ss_cold and 4 mA), the undershoot 112.4, 98.1 and 133.8 mV (tt, ss_cold, ff_hot; it was 107.2, 93.6 and 128.4), and the rejection at 1 MHz and 10 uA 13.5, 12.85 and 14.0 dB (it was 14.5, 13.9 and 14.9).

In two of the schematic runs above, the psrr bench's power-up operating point at ss_cold and 4 mA came out false (vout at 2.28 V with 1.05 pF each; fb at 1.2 MV with the booster off and 1.0 pF each), and the bench refused the run.
The deck of the second, run again alone in its folder and in a copy, gave the right operating point (vout 1.199 V) each time, and the cause was not found; the first was not run again.
