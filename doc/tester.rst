Bidlo tester procedure
======================

A production tester checks Bidlo through its supply, its reference and bias inputs and four test pins.
It loads a 4-bit word into the macro's test logic, which switches an on-chip load sink of 10 uA, 1 mA or 4 mA and closes a switch from the output to tst_out.
The tester then reads the output on tst_out and the supply current on vin, and steps the load with the sink.

Pins and levels
---------------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Tester connection
   * - vin
     - supply, 1.8 V for the tests below, with a current meter
   * - vss
     - ground
   * - vref
     - 0.6 V through 10 kOhm or less
   * - ibias
     - 1 uA into the macro
   * - tst_rst_n, tst_clk, tst_din, tst_load
     - logic drivers between 0 V and vin, through at most 1 kOhm
   * - tst_out
     - voltmeter or digitiser, 10 pF of load at most
   * - boost_off
     - left open (the booster on, as in normal use), or a logic driver like the test inputs
   * - vout
     - not contacted in production; the sink is the load

The test logic runs from vin.
Each test input and boost_off has a pull-down of under 7 uA at a high pin, so a 1 kOhm driver loses under 7 mV, and an open or grounded pin holds the logic in reset with the sink off and the switch open.

Serial protocol
---------------

While tst_load is low, each rising edge of tst_clk shifts tst_din into a 4-bit register, most significant bit first.
The first rising edge with tst_load high copies the register to the word, which acts at once.
The tester changes tst_din and tst_load on the falling edge of tst_clk, half a period away from the sampling edge.
tst_clk runs at up to 10 MHz, and tst_rst_n low clears the register, the word and the strobe at any time.

::

   tst_rst_n  ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   tst_clk    _______/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\______________
   tst_din    ______X b3 X b2  X b1  X b0  X___________________
   tst_load   ___________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   word                                    ^ applied here

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bits
     - Meaning
   * - [1:0]
     - sink level: 00 off, 01 10 uA, 10 1 mA, 11 4 mA; the 10 uA leg stays on beneath 1 mA and 4 mA
   * - [2]
     - strobe: the edge that applies the word sets the sink to 10 uA, and each further rising edge of tst_clk with tst_load high toggles it between 10 uA and the selected level, the first of them stepping up
   * - [3]
     - observe: closes the switch from vout to tst_out

Each upper sink leg ramps over 0.8 us (10 to 90%) from its enable, close to the 1 us edge of the specification's load step.

Figures the procedure rests on
------------------------------

The table is generated from the sign-off's runs with the core extracted (``make check``, then ``make datasheet``); the datasheet gives every row of the specification.

.. include:: figures/tester.rst

Sequence
--------

1. Power. Apply vin at 1.8 V, vref and ibias, with tst_rst_n low, and wait 50 us. Start-up settles within 20 us at every corner, and the soft start hands vref_int to the reference and drops its start-up tail current within 35 us.
2. Quiescent current. With the logic in reset (sink off, switch open), read the vin current and hold it to the upper and the lower limit.
3. Release tst_rst_n, load the word 1001 (observe, 10 uA) and wait 10 us. The output settles at 10 uA, and tst_out follows vout within 1 mV in under 0.2 us of the switch closing.
4. DC output. Read tst_out.
5. Load step. Load the word 1111 (observe, strobe, 4 mA), which leaves the sink at 10 uA. Then give further rising edges of tst_clk with tst_load high, at most one each 10 us, so that the output settles (within 4 us at every corner) between steps. Each odd edge steps the sink up to 4 mA and each even edge back to 10 uA. Capture tst_out from 1 us before each edge to 8 us after it.
6. Sink current. With the sink held at 4 mA (the word 1011), read the vin current and subtract the reading of step 3.
   The difference holds the amplifier's bias current as well as the sink's, because the replica makes the amplifier's tail and cascodes follow the load, so its limit below is set for this reading and not for the sink alone.
7. End. Load the word 0000, or take tst_rst_n low.

Without the strobe, the word 1011 after the word 1001 steps the load once, which is the sequence of the sign-off's system bench.

Limits
------

Production test runs at one temperature, so each limit is the specification's limit tightened by the worst difference between tt and the other corners in the figures above or in the datasheet.
Where the tester reads another quantity than the one the specification limits, as in step 6, the difference is taken between the reading at tt and the specified quantity at each other corner.
The output limits allow for the observe path's error, which is under 0.001 mV at DC.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Test
     - Specification
     - Test limit at 27 C, 1.8 V
     - Guard band
   * - quiescent current, step 2
     - <= 30 uA
     - <= 28.5 uA
     - the largest rise over tt, 1.32 uA, among the crossings of process, supply and temperature (design review table, section Crossings)
   * - quiescent current, lower limit, step 2
     - none
     - >= 15 uA
     - set from the lowest figure of a good part, below
   * - DC output at 10 uA, step 4
     - 1.17 to 1.23 V
     - 1.172 to 1.228 V
     - 2 mV, from the output's largest shift between tt and another corner at 1.5 to 1.95 V (1.4 mV)
   * - undershoot of each step up, step 5
     - <= 150 mV
     - <= 124 mV
     - the tester's step reads 25.1 mV more undershoot at ff_hot than at tt
   * - sink current at 4 mA, step 6: the vin current at 4 mA less that at 10 uA
     - 3.2 to 4.8 mA, the sink's own current
     - 3.67 to 4.82 mA
     - the reading at tt (4.31 mA) is 0.47 mA above the sink's own current at ss_cold and 0.02 mA below it at ff_hot

A part that fails a test limit is rejected, and the limits are recomputed from the figures whenever the datasheet's figures change.

The step 6 figures are from the system bench, which runs the words 1001 and 1011 in turn and writes the vin current, and from the testsink bench, which holds vout and reads the sink alone (``signoff sim signoff/bidlo.toml system`` and ``testsink``, core extracted).
The amplifier's share of the reading is 0.19, 0.14 and 0.23 mA at tt, ss_cold and ff_hot.
Its spread over mismatch is not measured: the two benches hold different devices, so a seed does not draw the same mismatch in both and their samples do not pair.
Over 30 seeds at tt (``--samples 30``) the reading spans 3.88 to 4.59 mA and the sink's own current 3.53 to 4.66 mA.

Open ibias
----------

A part whose ibias is open passes every other test of the sequence.
The replica loop keeps the amplifier biased on its own, so the output still comes up to 1.2 V and regulates, but slowly, and the macro draws little more than the ladder's current.
The lower limit on the quiescent current rejects such a part.
It is set from the lowest no-load supply current of a good part, 18.23 uA (sf, 1.8 V, 27 C), less three guard bands:

- 0.80 uA, three sigma over 30 mismatch seeds at tt (sigma 0.27 uA, lowest seed 18.59 uA),
- 1 uA, because the benches draw ibias from vin and a tester that feeds it from a separate source reads that much less,
- 1 uA for changes of the circuit that move the quiescent current before release.

This leaves 15.4 uA, rounded down to 15 uA.
The figures are from the quiescent bench with the core extracted: 19.25, 19.19 and 20.30 uA at tt, ss_cold and ff_hot (``signoff sim signoff/bidlo.toml quiescent``), 18.23 to 20.52 uA at the crossings of review/crossings.toml, and the 30 seeds at tt (``--samples 30``).

``make open-bias`` powers the macro up with the ibias source at 0 A, which is the pin left open, then applies 10 uA and the 10 uA to 4 mA step with 1 us edges.
The core is the netlist that signoff extracts from its layout, as in the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - output within 1% of its level (us)
     - supply current at no load (uA)
     - highest supply current from 20 us to the load (uA)
     - undershoot of the step (mV)
   * - tt
     - 615
     - 2.25
     - 3.57
     - 285.3
   * - ss_cold
     - 1871
     - 1.87
     - 2.48
     - 275.7
   * - ff_hot
     - 113
     - 3.28
     - 4.92
     - 283.5

The output first reaches 1.17 V after 493, 1741 and 51 us (tt, ss_cold, ff_hot), and stays near 1.18 V for another 50 to 110 us before it settles at 1.201 to 1.204 V.
The step's undershoot is about twice that of a good part (107.7 to 144.1 mV in CI), and the output then settles at 1.199 to 1.201 V at 4 mA.
At no point after 20 us does such a part draw more than 4.92 uA, so it fails the lower limit whenever step 2 is read, whether or not its output has come up.
