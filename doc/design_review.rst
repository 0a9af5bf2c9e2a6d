Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by hand calculation and reported nine faults, each with its failing case.
The plan was changed to fix them, and the table below keeps each finding with the run that now covers it.
Figures are from the schematic netlists.
"CI" names the sign-off run of ``signoff run signoff/bidlo.toml`` that ``make check`` starts, and "review" names ``make review``, which was run once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it gave
   * - R1
     - With a fixed amplifier bias, the no-load output pole (pass device at the ladder's 2 uA) lies near a 3 MHz crossover and leaves 4 to 20 degrees of phase margin, while a slower loop misses PSRR at 100 kHz.
     - critical
     - The amplifier's bias follows the pass current through a 1:800 replica of the pass device on a floor (tail 0.5 uA at no load), limited by a 100 kOhm res_high_po clamp (tail 14 uA at 4 mA, tt). Cc1 = Cc2 = 1.58 pF. sizing/loop.py finds the roots of the full loop instead of the closed forms.
     - ``make loop``: no-load phase margin 54.8, 57.2 and 54.2 degrees at tt, ss_cold and ff_hot with 100 pF, 52.9, 55.3 and 52.3 with 110 pF. CI: phase_margin at 0, 10 uA and 4 mA with observe open and closed, worst 51.2 degrees (ff_hot, no load, observe closed); psrr_100k worst 34.3 dB (ss_cold); iq 8.0 uA (tt).
   * - R2
     - The ladder's poly capacitance and the pair's input form a pole near crossover at fb, which costs up to 71 degrees of margin at 4 mA.
     - major
     - A cap_mim_m3_1 Cff of 0.29 pF across the upper half, sized with the input pair in place. The fb node and Cff are in sizing/loop.py.
     - Review (benches/ladder_ac.sp, the ladder in place with the amplifier's input on its tap and the replica's AC current shunted): largest error of v(fb)/v(vout) against 0.5 up to 10 MHz is 0.12 dB and 4.4 degrees at tt, 0.42 dB and 7.5 degrees at ss_cold, 0.32 dB and 2.3 degrees at ff_hot. The first Cff of 0.4 pF overshot by 1.6 dB at ss_cold and was reduced. Then the stability rows as in R1.
   * - R3
     - Cc2 adds to Cc1 at the pass gate, so a crossover sized as beta gm1 / Cc1 lands at half its value.
     - major
     - The crossover is taken as beta gm1 / (Cc1 + Cc2), and c1 / (Cc1 + Cc2) enters the damping, in sizing/loop.py.
     - Review, stability at tt, 4 mA: 3.10 MHz with Cc2 against the script's 3.14 MHz (1% apart), 6.03 MHz without Cc2 against 5.91 MHz (2% apart). Script zeros at tt, 4 mA: -1.75 (Cff), -6.99 and -33.7 MHz with Cc2; -1.75, -33.7 and -170 MHz without. At no load with Cc2: -1.75, -1.84 and +4.22 MHz.
   * - R4
     - With vref present from t = 0 the pass gate must slew 0.45 to 0.7 V when vout meets the reference, and the output peaks at 1.28 to 1.39 V against 1.3 V.
     - major
     - ldo_soft_start, 229 kOhm of res_xhigh_po and 9.8 pF of cap_mim_m3_1 (2.25 us at tt) between vref and the amplifier, and a tail that the replica raises while the pass device is in dropout.
     - CI: startup at 1.5, 1.8 and 1.95 V at every corner, peak 1.249 V at worst (ff_hot, 1.95 V), settling 15.2 us at worst (ss_cold, 1.5 V). Review with the RC shorted: the bench's operating check refuses every run, because the 0.6 V reference step at vin near 0 lifts the fold node 8 mV past vin + 0.1 V. Read from those runs' data files without the check, the peak is 1.250 V at ff_hot and 1.95 V, so the soft start removes less than 1 mV of overshoot in this design. The 9.8 pF is kept because it also holds vref_int against the tail's coupling through the pair (see the design failures).
   * - R5
     - A check on every node trips on vref and the ibias diode while vin is below 0.5 V, tst_out counts while the switch is open, and DC and AC benches take false operating points of res_xhigh_po unchecked.
     - major
     - measure/check.py checks only the macro's own nets (between -0.1 V and vin + 0.1 V) and, in DC and AC benches, vout between 1.0 and 1.4 V. The system error counts tst_out only while the observe enable is high.
     - tests/test_measure_check.py and tests/test_measure_benches.py, all passing: a start-up trace with vref ahead of vin passes, the same trace with vout 0.2 V above vin fails, an operating point with vout at 300 V fails, and a system trace with the switch open does not count tst_out. The check refused two false operating points in development (fb at -1473 V and at 1.7 kV), now avoided by a nodeset and source stepping in every bench that starts from the regulated point.
   * - R6
     - An input offset sigma of 2.5 mV gives 15 mV at the output at 3 sigma, and with the worst of 30 seeds near 3.3 sigma the error budget reached 26.8 of 30 mV.
     - minor
     - Input pair of 100 um2 a device (pfet_01v8_lvt 200/0.5), sinks of 144 um2 and sources of 200 um2 a side.
     - Not run yet: the 30-seed run of the error amplifier alone that prints its input offset. CI's mismatch rows (30 seeds at tt, 1.5 and 1.95 V) give vout from 1.1818 to 1.2115 V.
   * - R7
     - A pass device that leaks 1 uA at vsg 0.1 V sits at vsg near 0.13 V at no load, ff_hot and 1.95 V, which takes the amplifier's PMOS sources out of saturation.
     - minor
     - Pass device at L = 0.18 um, which leaks 0.6 uA at vsg 0.2 V at ff_hot.
     - CI, regulation at ff_hot and 1.95 V: vout_max 1.2028 V; the pass gate sits at vsg 0.292 V at no load in the same run.
   * - R8
     - The plan's undershoot check S / (CL wn^2) passed designs whose pass gate slews too slowly, for example 132 mV with c1 = 2 pF.
     - minor
     - The gate-charge estimate (c1 dVg - I_tail t) / (Cc1 + Cc2) in sizing/loop.py.
     - ``make loop``: 91, 73 and 121 mV at tt, ss_cold and ff_hot. CI, loadstep: 99.3, 89.8 and 114.3 mV.
   * - R9
     - Sink edges allowed from 0.5 to 2 us make the tester's step a different test from the specification's 1 us edges.
     - minor
     - Each sink leg's gate is ramped by the 1 uA reference into a cap_mim_m3_1, which gives an edge of 0.8 us.
     - CI, testsink: edge 0.808, 0.852 and 0.811 us at tt, ss_cold and ff_hot. Not run yet: the load step with the sink as the load against the bench's source.
