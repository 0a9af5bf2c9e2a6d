Bidlo datasheet
===============

Bidlo is a capacitor-less low-dropout regulator for a remotely powered cortical implant, delivered as a hard macro on SKY130.
It regulates 1.2 V at 0 to 4 mA from a rectified supply of 1.5 to 1.95 V at 0 to 70 C, with a 100 pF output capacitor inside the macro and none outside.
A folded-cascode error amplifier drives a 960 um PMOS pass device, and the loop uses symmetric single-ended cascode compensation: Cc1 on the amplifier's NMOS cascode node and an equal Cc2 on its PMOS cascode node (1.0 pF each), as in "A fully on-chip LDO voltage regulator with 37 dB PSRR at 1 MHz for remotely powered biomedical implants" (Majidzadeh et al., Section 2.1).
The amplifier's bias follows the load through a 1:800 replica of the pass device, so the loop is slow at no load and fast at full load, and the quiescent current stays near 20 uA.
A soft start filters the reference while the output comes up, with a raised amplifier tail for a faster start-up, and 22 to 35 us after the supply starts it hands the reference to the amplifier directly, so that the loop alone sets the settling after a load step.
A PSRR booster returns the current that Cc2 draws from a moving supply to the pass gate through a cascode of its own, so the gate follows the supply and the output holds still at the inductive link's 1 MHz carrier and through the link's supply steps.
A pin, boost_off, switches the booster off for test.
A test sink and an observe switch, set by a 4-bit word that a production tester clocks in, step the load and bring the output to a test pin.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Use
   * - vin
     - supply
     - rectified supply, 1.5 to 1.95 V
   * - vss
     - ground
     -
   * - vout
     - output
     - 1.2 V, 0 to 4 mA; the 100 pF output capacitor is inside
   * - vref
     - input
     - 0.6 V reference, a gate input
   * - ibias
     - input
     - 1 uA bias current, sunk by the macro
   * - tst_rst_n
     - input
     - test logic reset, active low, pulled down inside
   * - tst_clk
     - input
     - tester clock, up to 10 MHz, pulled down inside
   * - tst_din
     - input
     - serial word, msb first, sampled on the rising edge of tst_clk, pulled down inside
   * - tst_load
     - input
     - low: shift; high: the first rising edge applies the word; pulled down inside
   * - tst_out
     - output
     - vout through the observe switch, for a 10 pF tester load
   * - boost_off
     - input
     - high: the PSRR booster is off; low or open (pulled down inside) in normal use

An open or grounded test pin holds the test logic in reset, with the sink off and the switch open, and an open boost_off leaves the booster on.
The ibias input must be driven.
With ibias open the replica loop biases the amplifier on its own, so the output still comes up to 1.2 V, after 0.11 to 1.9 ms, on 1.9 to 3.3 uA of supply current and with about twice the undershoot of the load step.
The tester procedure rejects such a part by a lower limit on the quiescent current.

PSRR booster
------------

Cc2 sits between vout and the PMOS cascode's source, which follows vin through the cascode's bias, so a supply edge draws Cc2 dvin/dt out of the amplifier's output branch and pulls the pass gate against the supply.
The booster injects a twin of that current from vin through Cps (1.1 pF, Cc2 plus 60 fF) into the source of an nfet_01v8_lvt cascode of its own, whose drain is the pass gate, so the loop never sees Cps.
The booster's branch carries a fixed 0.5 uA, which carries a 1 us supply edge at no load, and a part equal to the replica current, which speeds its injection node as the load grows, so its rejection adapts to the load continuously and needs no comparator.
An equal branch without Cps stands on the amplifier's fold side and keeps the fold balanced, and the quiescent current with the booster and its twin is 19.78 uA at tt (CI).
With boost_off high, Cps's plate moves from vin to a copy of vin low-passed at 32 kHz, which has the same DC level, so switching the booster moves no charge onto the pass gate.

Test word
---------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bits
     - Meaning
   * - [1:0]
     - sink level: 00 off, 01 10 uA, 10 1 mA, 11 4 mA; the 10 uA leg stays on beneath 1 mA and 4 mA
   * - [2]
     - strobe: each further rising edge of tst_clk in the load phase toggles the sink between 10 uA and the selected level
   * - [3]
     - observe: closes the switch from vout to tst_out

The tester procedure gives the protocol, the timing and the limits for production test.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Notes
   * - supply vin
     - 1.5 to 1.95 V
     - rectified, 0 to full supply ramp in 10 us or slower
   * - load
     - 0 to 4 mA
     - stable over the whole range with no external capacitor
   * - temperature
     - 0 to 70 C
     -
   * - reference vref
     - 0.6 V
     - the benches drive it through 10 kOhm
   * - bias ibias
     - 1 uA
     -
   * - tester clock
     - up to 10 MHz
     -

Performance
-----------

Every figure below comes from a run that ``make check`` (the sign-off, ``signoff run signoff/bidlo.toml`` and ``signoff run signoff/ldo_core.toml``), ``make noise`` or ``make model-records`` repeats, and ``make datasheet`` writes the tables and curves from those runs.
The core (error amplifier, Cc1, Cc2, pass device and replica) is simulated from its extracted layout, with wiring capacitance, and the ladder, soft start, bias, output capacitor, test sink and observe switch from their schematics with estimated wire loads.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 70 C, resistors and capacitors low).
Each cell is the worst value at that corner over the row's supplies, loads and observe settings, and the last column says what the figure is taken from.

.. include:: figures/spec.rst

The drawn core, checked alone with the blocks around it as schematics:

.. include:: figures/core.rst

Regulation
----------

Load and line regulation are read from the DC load sweeps of the regulation bench.

.. include:: figures/regulation.rst

.. image:: regulation.png

Output current limit
--------------------

The output has no current limit.
Above 4 mA the loop keeps regulating until the pass gate reaches vss, and a short from vout to vss then draws the pass device's whole current from vin for as long as it lasts, so the supply must limit that current.
The pass device dissipates up to 0.32 W in a short at ff_hot.
The table is from ``make short-output`` (a DC load sweep, and 1 Ohm from vout to vss applied over 1 us at no load), with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - load at which vout falls 30 mV (mA)
     - current into a 1 Ohm short (mA)
     - supply current during the short (mA)
   * - tt
     - 77.4
     - 125.0
     - 125.3
   * - ss_cold
     - 26.5
     - 51.6
     - 51.8
   * - ff_hot
     - 114.6
     - 182.4
     - 182.9

Noise
-----

The output noise is from ``.noise`` at tt and 1.8 V (``make noise``), with the reference's own source resistance left silent, so it is the macro's own noise.
The kit's poly resistors are a linear head at each end and a behavioural body, and ngspice gives the body no noise.
The thermal noise of the bodies of the ladder and of the soft start is therefore added from each resistor's head noise, scaled by its body-to-head resistance ratio, because a resistor's head and body carry one current and see one transfer to the output.
The ladder's ratio is read from the operating point, and the soft start's is scaled from the ladder's sheet resistance by the kit's formula.
The two res_high_po resistors of the bias are left as simulated (heads only), because their noise reaches the output only through the amplifier's bias currents.
The rest of the noise is the amplifier's, whose devices run at tens of nanoamperes to tens of microamperes.

.. include:: figures/noise.rst

Curves
------

.. image:: loadstep.png

.. image:: psrr.png

.. image:: loopgain.png

.. image:: margin.png

.. image:: startup.png

.. image:: booster.png

.. image:: line.png

.. image:: modes.png

The loop gain is broken at the pass gate by Tian's method, and the phase margin is the worse of the breaks at the pass gate and at fb.
The booster's curves are from the psrr bench, which runs the booster on and then off in one deck, the line bench's supply edges and the modes bench's load ramp with boost_off toggled.
At 4 mA the booster's injection cancels the supply's path to the output near 0.8 MHz, so the rejection at the carrier sits on the flank of that notch and moves with the corner (34.5 dB at ss_cold against 49.2 dB at tt).

Records on the model
--------------------

The records below are too long for CI and run on the Verilog-A model (model/ldo.va, ``make model-records``), with the parameters that the sign-off's model bench fits at each corner from block simulations of the extracted core and the schematic blocks around it.
They are model figures.
The model's undershoot is held within 15% of the extracted transistors' at every corner by the sign-off (the row above), while its settling after the step is faster than the transistors' (0.70 to 0.99 us against 1.19 to 1.39 us in the model bench on this revision), because it leaves out the coupling of the input pair's gate into vref_int. The model's soft start is the filter alone: it has no hand-over, which moves nothing in its benches, whose reference is steady.
Its supply ripple figures carry Cc2's path from the supply and the booster's, with boost_off high and low, but leave out the amplifier's bias paths from the supply.
At 1 MHz and 1.9 V the model gives 13.7 dB at 10 uA with the booster on and 6.3 dB with it off at tt, against 13.5 and 5.0 dB on the extracted core at 1.8 V (psrr bench), and 45.8 and 29.2 dB at 4 mA against 49.2 and 27.5 dB, while at ss_cold, 1.55 V and 4 mA it gives 44.4 dB where the transistors give 34.5 dB at 1.5 V.

.. include:: figures/model.rst

.. image:: model_undershoot.png

Layout
------

The core is drawn by layout/ldo_core.py and is 80 um by 119.1 um.
The pass device runs across the top, with its replica finger in the middle of the array.
Below it are the PMOS sources, cascodes and tail in one n-well, then the input pair in a well of its own on the tail, with Cc2 on its left and Cc1 on its right, and the NMOS sinks and cascodes at the bottom.
The pair is a common-centroid array of ten units a side in two rows, the sinks and sources are interdigitated in two rows with end dummies, and the cascodes are paired.
The booster's branch is drawn beside the amplifier: its injection cascode and the twin beside the sink stack with their sinks below, Cps below Cc2, and the fixed sources with their cascodes beside the source stack.
The plate switches, the boost_off buffer, the low-pass MOS capacitor and its two resistors fill the bottom band, away from the pass gate, fb and the cascode nodes.
The pins drive (the amplifier's output) and gate (the pass device's gate) are 1 um apart below the pass device, and the level above joins them.

.. image:: layout_core.png
