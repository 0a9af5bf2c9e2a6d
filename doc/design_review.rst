Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by hand calculation and reported nine faults (R1 to R9), each with its failing case.
The first cut on transistors was then reviewed from its netlists and waveforms (R10 to R12), and the redesign that fixed R10 was reviewed by reading and hand calculation, with no circuit simulation (R13 to R20).
The drawn core was reviewed from its extracted netlist against the schematic (R21 to R23).
The signed-off design was then reviewed from its extracted runs and from runs beside the benches, and the plan's new parts (the PSRR booster, the light-load repairs and the drawn macro) by reading and hand calculation (R24 to R34).
Each finding is kept below with its fix and the run that now covers it.

The runs are named as follows.
"CI" is ``signoff run signoff/bidlo.toml``, which ``make check`` starts, with the core extracted from its layout and the other blocks as schematics.
"Schematic" is ``make schematic``, the same benches on the schematic core of this revision.
"Loop" is ``make loop`` (``sizing/loop.py``) on this revision.
"Smallstep" is ``make smallstep`` on the schematic netlists of this revision.
"Review", "sinkstep", "mismatch" and "crossings" are the make targets of those names, run once outside CI on the schematic netlists of the revision before the core was drawn (before R21 to R23), unless the row says otherwise.
The rows R22 to R35 give the runs of the revision with the soft start's hand-over, the start-up floor, Cc1 at 1.17 pF and Cc2 at 0.94 pF, 1 uA of booster source current a side and a 7.75 uA bleed (CI, make crossings, make latch, make stability-mismatch and the fb count of make bias-loop, on the extracted core), unless the row says otherwise. R29 and R36 give the runs of this revision, with Cc1 and Cc2 at 1.0 pF each, whose CI figures the README gives.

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
     - The amplifier's bias follows the pass current through a 1:800 replica of the pass device. The tail carries 0.38 uA plus 6 times the replica current and each cascode branch 1 uA plus 7 times it, limited by a 100 kOhm res_high_po clamp that bites at 4 mA only at ss_cold. An 8 uA bleed from vout holds about 10 uA in the pass device at no load. sizing/loop.py finds the roots of the full loop.
     - CI: phase_margin worst 45.7 degrees (ff_hot, no load, observe closed), psrr_100k worst 42.2 dB (ss_cold), iq 19.25 uA (tt).
   * - R2
     - The ladder's poly capacitance and the pair's input form a pole near crossover at fb, which costs up to 71 degrees of margin at 4 mA.
     - major
     - A cap_mim_m3_1 Cff of 0.29 pF across the upper half, sized with the input pair in place. The fb node and Cff are in sizing/loop.py.
     - Review (benches/ladder_ac.sp) on the first cut: largest error of v(fb)/v(vout) against 0.5 up to 10 MHz of 0.12 dB and 4.4 degrees at tt, 0.42 dB and 7.5 degrees at ss_cold, 0.32 dB and 2.3 degrees at ff_hot. The same bench with the start of R11 gave 0.28, 0.28 and 0.65 dB and 3.9, 5.9 and 2.1 degrees.
   * - R3
     - Cc2 adds to Cc1 at the pass gate, so a crossover sized as beta gm1 / Cc1 lands at half its value.
     - major
     - The crossover is taken as beta gm1 / (Cc1 + Cc2), and c1 / (Cc1 + Cc2) enters the damping, in sizing/loop.py.
     - Loop: crossover at fb at tt and 4 mA of 11.7 MHz with Cc2 and 20.9 MHz without. CI: 12.8 MHz with Cc2 (the script is 9% low). On the first cut the bench gave 3.10 MHz with Cc2 against the script's 3.14 MHz.
   * - R4
     - With vref present from t = 0 the pass gate must slew 0.45 to 0.7 V when vout meets the reference, and the output peaks at 1.28 to 1.39 V against 1.3 V.
     - major
     - ldo_soft_start, 229 kOhm of res_xhigh_po and 9.8 pF of cap_mim_m3_1 (2.25 us at tt), and a tail that the replica raises while the pass device is in dropout.
     - CI: startup peak 1.212 V at worst, settling 18.9 us at worst (ss_cold, 1.5 V, see R14 and R22). Review on the first cut with the RC shorted: the soft start removed less than 1 mV of overshoot there, and is kept because it also holds vref_int against the tail's coupling through the pair.
   * - R5
     - A check on every node trips on vref and the ibias diode while vin is below 0.5 V, tst_out counts while the switch is open, and DC and AC benches take false operating points of res_xhigh_po unchecked.
     - major
     - measure/check.py checks only the macro's own nets (between -0.1 V and vin + 0.1 V) and, in DC and AC benches, vout between 1.0 and 1.4 V. The system error counts tst_out only while the observe enable is high.
     - tests/test_measure_check.py and tests/test_measure_benches.py pass. The check refused the false points of R11 and R15 in development.
   * - R6
     - An input offset sigma of 2.5 mV gives 15 mV at the output at 3 sigma, and with the worst of 30 seeds near 3.3 sigma the error budget reached 26.8 of 30 mV.
     - minor
     - Input pair of 100 um2 a device (pfet_01v8_lvt 200/0.5), sinks of 270 um2 and sources of 160 um2 a side.
     - Mismatch (benches/offset.sp, v(fb) - v(vref_int), 30 seeds, each corner at its own supply): input sigma 2.86, 3.03 and 2.69 mV at no load and 1.82, 1.89 and 1.78 mV at 4 mA (tt, ss_cold, ff_hot). The 2 mV budget is missed at no load (see R19). CI: vout_low_mismatch 1.1867 V and vout_high_mismatch 1.2140 V over 30 seeds at every corner, core extracted. Mismatch, 200 seeds a corner at 1.5 and 1.95 V: 1.1847 to 1.2166 V, sigma 3.6 to 5.0 mV.
   * - R7
     - A pass device that leaks 1 uA at vsg 0.1 V sits at vsg near 0.13 V at no load, ff_hot and 1.95 V, which takes the amplifier's PMOS sources out of saturation.
     - minor
     - Pass device at L = 0.18 um, and the 8 uA bleed, which keeps about 10 uA in the pass device at no load.
     - CI: regulation at ff_hot, vout_max 1.2055 V. See R18 for the pmos cascode at ff_hot and light load.
   * - R8
     - The plan's undershoot check S / (CL wn^2) passed designs whose pass gate slews too slowly, for example 132 mV with c1 = 2 pF.
     - minor
     - The gate-charge estimate (c1 dVg - I_tail t) / (Cc1 + Cc2) in sizing/loop.py.
     - CI: undershoot 122.7, 107.7 and 144.1 mV (tt, ss_cold, ff_hot). Loop prints 183, 150 and 235 mV: the estimate leaves out the tail that the replica adds during the edge, so it no longer bounds this design (see R17).
   * - R9
     - Sink edges allowed from 0.5 to 2 us make the tester's step a different test from the specification's 1 us edges.
     - minor
     - Each upper sink leg's gate is a ramp node charged by 2 uA into a cap_mim_m3_1 and lifted to the start of its ramp within 50 ns of its enable.
     - CI, testsink: edge 0.788, 0.838 and 0.782 us, delay from the enable to 10% 0.121, 0.143 and 0.117 us (project rows sink_edge and sink_delay). Sinkstep, undershoot / overshoot / settling with the bench's source against the sink as the load: tt 123.3 / 42.7 mV / 3.13 us against 113.5 / 18.5 mV / 3.12 us, ss_cold 109.1 / 39.7 / 3.00 against 90.8 / 16.4 / 2.97, ff_hot 143.8 / 47.4 / 2.95 against 137.3 / 17.3 / 2.95. The sink's S-shaped edge reads up to 17% less undershoot, and its soft end reads less than half the overshoot, so the tester's overshoot is not the specification's figure.
   * - R10
     - Broken at the pass gate, the first cut had 59, 53, 22, 13.5, 11 and 9.5 degrees at 0, 10 uA, 100 uA, 400 uA, 1 mA and 4 mA (tt), and a 5% load step rang for about nine cycles at 45 MHz at 4 mA. The stability bench broke the loop at fb only.
     - critical
     - The stability bench breaks the loop at the pass gate and at fb (project row phase_margin_between at 100 uA, 400 uA and 1 mA). The cascode branches carry 7 times the replica current (48 uA at 4 mA) in nfet_01v8_lvt 40/0.35 and pfet_01v8_lvt 100/0.35, Cc1 = Cc2 = 0.98 pF, the pass device is 960 um, and the replica path is low-passed at 0.8 MHz. The design failures describe the steps.
     - CI: phase_margin 54.6, 50.7 and 45.7 degrees and phase_margin_between 57.7, 52.8 and 51.1 degrees (tt, ss_cold, ff_hot, worst over both breaks and observe open and closed). Smallstep on the first cut: rings of 6.07, 23.7 and 45.9 MHz with damping 0.18, 0.10 and 0.08 at 100 uA, 1 mA and 4 mA, against the script's least-damped pairs of 5.1, 19.8 and 45.0 MHz (16%, 16% and 2% low). Smallstep on this revision: no ring at any of the three loads (damping above about 0.7, doc/ring_4ma.png). Loop, with the replica's current from a kit sweep of the replica branch: least-damped pair 0.31 MHz with damping 0.45 (ff_hot, no load, 110 pF; 0.48 at 100 pF), and 0.54 and 0.49 at ss_cold at 1 mA and 4 mA, below the plan's 0.5 at those points, where the bench's gate break reads 45.7 to 47.0 degrees (ff_hot, no load) and 50.7 to 52.4 degrees (ss_cold, 4 mA). The 55 degree target is missed at ss_cold, at ff_hot and at tt (54.6 degrees).
   * - R11
     - Under mismatch, regulation runs at tt and 1.5 V lost 4 of 200 samples (overflow in the res_xhigh_po body, vout at 2.26 V), ff_hot lost 2 of 30 with fb at -1474 V, and 7 of 200 converged 19 to 30 mV low at no load, which the operating check accepts.
     - major
     - Every bench that starts from the regulated point takes its operating point as a 100 us power-up from the guessed levels (optran with no Newton start, gmin or source stepping). ladder_ac, whose vout is held, keeps source stepping with a guess on every ladder tap.
     - Mismatch: 1200 regulation samples (200 a corner at 1.5 and 1.95 V) gave a figure each, lowest vout_min 1.1847 V. CI: 30 seeds at every corner, all valid. Crossings: every stability case prints a figure.
   * - R12
     - The tester's step applied 0 to 4 mA to a pass gate parked near vin, because the 10 uA leg was released at once and the 4 mA leg's ramp node needed 2.2 to 3.4 us to reach threshold, and vout fell 190 to 220 mV.
     - major
     - The 10 uA leg stays on beneath 1 mA and 4 mA (the logic's decode), the upper legs start their ramps within 50 ns of their enable, and the system bench closes the switch in a word of its own and waits before the 4 mA word.
     - CI: tester_undershoot 113.4, 90.4 and 138.8 mV (project row, at most 150 mV), function 5.9, 4.3 and 5.7 mV (tt, ss_cold, ff_hot).
   * - R13
     - At no load the replica, a 1.2 um by 0.18 um finger in weak inversion, sets about half of the tail at ff_hot. Its threshold sigma of 12.6 mV scales the replica current by 1.34 a sigma, and a 2-sigma strong replica takes the no-load margin at ff_hot from 48.5 to about 41.6 degrees (hand estimate on the script's model).
     - major
     - Tried twice: a 1:200 replica (4.8 um) and a 1:400 replica (2.4 um), with the mirror gains scaled to keep the bias at 4 mA. Both cured the no-load spread but lost the replica's extra share at light load, and the undershoot at ff_hot rose to 165 and 157 mV. The 1:800 replica stays.
     - ``make stability-mismatch`` (30 seeds at ff_hot, no load and 10 uA, observe open and closed, core extracted): worst phase margin 43.0 degrees against 46.4 nominal, and 10 of 112 cases below 45 degrees. In 2 of 30 seeds the loop broken at fb starts at -180 degrees, because the replica bias loop alone is positive feedback there, and the outer loop holds it (the gate break reads 43.7 to 47 degrees in those seeds). A third attempt, a 12 uA bleed, gained 1.5 degrees nominal for 4 uA of quiescent current, past the 20 uA stretch row, and was not kept. Out of reach after three attempts, on the pending list (replica_mismatch_margin).
   * - R14
     - Start-up at ss_cold and 1.5 V settles at 19.5 us against 20 us, because the amplifier wakes only once vin is near 1.5 V and the output then rises at the tail floor over Cc1 + Cc2 (0.14 V/us).
     - major
     - Tried: a doubled pull on vbp during the ramp (19.6 us, no gain) and a tail floor of 0.5 uA (fb pulled 0.1 V below ground as the tail woke, and 44.4 degrees at ff_hot with no load). The 0.33 uA floor stays. A start-up current that acts only while vout is low is the remedy left.
     - On the schematic before the core was drawn: startup settling 16.6, 19.5 and 15.1 us (tt, ss_cold, ff_hot), crossings 15.1 to 18.4 us. The extracted core missed the row (R22). CI now: 16.9, 18.9 and 14.8 us.
   * - R15
     - The stability bench at ss_cold, 4 mA and observe open converged with tst_out at -0.37 V and vout at 1.168 V, so that row printed no figure.
     - major
     - The power-up start of R11 in the stability and small-step benches.
     - CI: every one of the 36 stability cases prints a figure.
   * - R16
     - Damping at ss_cold from 400 uA to 4 mA is 0.51 to 0.52 in the script, and the replica clamp in the script leaves out the replica's cascode, which gives 0.506 with the operating point's replica current.
     - minor
     - The script now takes the replica's current from a kit sweep of the replica branch with its cascode, solved on the clamp's load line, and reads 0.59, 0.54 and 0.49 at 400 uA, 1 mA and 4 mA. No circuit change in this revision.
     - Loop and CI as in R10.
   * - R17
     - Undershoot is 122.8, 109.1 and 143.2 mV against the plan's 100 mV target and the first cut's 99, 90 and 114 mV, and the script's gate-charge estimate reads 1.46 to 1.83 times the bench.
     - minor
     - None beyond the bleed and the tail gain. The undershoot forms in the first 100 ns, while the load is 0.4 mA.
     - CI as in R8. The 100 mV target is missed at every corner.
   * - R18
     - At ff_hot and light load the output pmos cascode has 0.11 to 0.135 V across it, and the amplifier's gain there is about 50 dB against the plan's 60 dB.
     - minor
     - Tried: a wider pmos cascode bias diode (24/2), which gives the cascode more room but cost about 2 dB of PSRR at 1 kHz at ss_cold in a trial with the 1:200 replica. The 8/2 diode stays.
     - CI: vout_high 1.2055 V at ff_hot and 1.95 V.
   * - R19
     - Input offset sigma at no load is 3.0 to 3.5 mV by hand, because the sinks and sources carry 5 to 6 times the pair's current there.
     - minor
     - None. The 2 mV budget was the plan's share of the output error, and the specification's output rows under mismatch, which CI runs with 30 seeds at every corner and at both supply ends, hold with 16.7 mV to spare.
     - Mismatch as in R6 (2.7 to 3.0 mV from 30 seeds, schematic). CI: vout_low_mismatch 1.1913 V and vout_high_mismatch 1.2168 V at worst (core extracted). Closed with the plan's budget missed.
   * - R20
     - sizing/loop.py caps the pass device's gm/ID at 13 to 17 below 400 uA, where the tables end, and reads the no-load margins 2.5 to 7 degrees high.
     - minor
     - None. The bench, not the script, judges the margins.
     - Loop against CI: no load at ff_hot, 48.7 against 47.0 degrees at the gate break, observe open, now that the replica's current comes from a kit sweep of the replica branch.

   * - R21
     - Magic extracts 41 fF between each MIM's met4 top plate and its met3 bottom plate beyond the kit's model, so Cc1 and Cc2 came out 4% large, and the drawn pair's n-well puts 55 fF from tail to vss.
     - minor
     - The capacitors are 21.55 um a side (0.94 pF in the model, 0.98 pF with the plate capacitance), and each capacitor's met3 bottom plate is on vout, so that its own capacitance falls on the output. sizing/loop.py adds the plate capacitance and takes the gate and fb wiring from the extracted core (80 and 30 fF).
     - Extraction of a lone 22 um MIM: 41.4 fF between the plates. CI and schematic side by side below.
   * - R22
     - On the extracted core the start-up at ss_cold and 1.5 V took 20.29 us, and 20.09 us with the smaller capacitors, because the tail's well must follow fb up at half the output's rate.
     - major
     - The tail floor is 0.38 uA (the three floor units 2.3 um wide), which costs 1.4 degrees of no-load margin at ff_hot. A start-up boost on vout was tried and dropped (design failures). With Cc1 at 1.17 pF (R29) two more floor units on vtail hold the tail up until the soft start's timer trips.
     - CI: startup settling 12.0, 13.3 and 11.4 us (tt, ss_cold, ff_hot), peak 1.219 V at most. With Cc1 at 1.17 pF and no start-up floor, 19.48 us at ss_cold and 1.5 V (signoff sim, extracted core).
   * - R23
     - With the raised floor, fb went to -0.10 to -0.12 V in the start-up at tt at every supply and in the system bench at tt, on the extracted and the schematic core, and the bench's check refused those runs. The sources' 3 pF of gate held vbp near vin during the supply ramp, so the sources, cascodes and sinks woke only near 1.4 V, after the lvt tail, which charged fold and tail to 0.77 V and then discharged them through the pair.
     - major
     - A static start-up kick in ldo_bias: a copy of the tail's diode current lifts the gate of a pull-down on vbp until vbcn is awake, which then holds it low (0.1 uA at no load). A capacitive kick worked in the start-up but stalled two mismatch samples at ss_cold and 1.95 V (design failures).
     - The start-up bench on this revision (signoff sim, every corner and supply, extracted core): fb stays above -0.030 V with the start-up floor. CI: the start-up and system benches print their figures at every corner, and all 30 seeds of the regulation bench at every corner and supply give a figure.
   * - R24
     - A supply edge of 1.5 to 1.95 V in 1 us at no load moved vout by +117 and -128 mV, because Cc2 draws Cc2 dvin/dt out of the pmos cascode, whose node follows vin, and the no-load tail cannot replace it.
     - major
     - The PSRR booster (R30, R31) and the line bench (project row line_step, at most 50 mV at 0, 10 uA and 4 mA).
     - CI: line_step 32.0, 34.6 and 30.0 mV at no load, 25.8, 28.1 and 23.2 mV at 10 uA and 2.2 to 2.4 mV at 4 mA (tt, ss_cold, ff_hot). The rising edge is the worse one, where the booster's 0.5 uA must carry Cps dvin/dt, and at no load its peak is followed by one dip of about 10 mV below the level before the output settles, within about 2 us (doc/line.png).
   * - R25
     - After the 10 uA to 4 mA step the output sat 4.5 to 7.7 mV above its loaded level and decayed with the soft start's own 2.25 us, because the tail's swing couples through the pair's gate into vref_int; settling took 3.1 to 3.3 us to 3 mV and 4.7 to 6.1 us to 1.2 mV.
     - major
     - A timer in the soft start (four pref units in series into 4 pF of nfet gate and a two-inverter buffer) closes an nfet switch across the filter 22 to 35 us after the supply starts, once the output is up, so vref_int sits on the reference's own source. The switch costs no standing current.
     - CI: settling 1.31, 1.38 and 1.18 us (tt, ss_cold, ff_hot), settle_fine_us 1.55, 1.67 and 1.38 us (project row settling_fine, at most 3 us; goal 1.6 us missed at ss_cold, on the pending list). Start-up: the timer trips 22.2 to 34.5 us after the supply starts, when the output is within 3 mV of its level (signoff sim startup, every corner and supply, extracted core).
   * - R26
     - After a 2 ns release of 4 mA the output peaks, the gate sits near vin for about 1 us, and the output then dips 80 to 90 mV below its level.
     - minor
     - None in this revision. The bias follows the pass current down through the replica's 0.8 MHz low-pass, and the runs of R34 show that the dip never turns into a latch.
     - The loadstep bench prints the lowest output after the release's peak and its depth below the final level (release_low_v, release_dip_mv). With its 1 us edge the dip is 0.8 to 9.4 mV (signoff sim loadstep at the three corners, extracted core). make latch, 2 ns release over 30 seeds, extracted core: 74.8 to 89.9, 83.1 to 100.0 and 58.0 to 68.7 mV below the final level (tt, ss_cold, ff_hot), lowest output 1.094 V.
   * - R27
     - An open ibias passes the tester's DC tests, because the replica loop keeps the amplifier biased on its own, on 1.9 to 3.3 uA.
     - minor
     - The tester procedure holds the quiescent current of its step 2 to a lower limit of 15 uA: the lowest no-load supply current of a good part, 18.23 uA (sf, crossings, before the light-load repairs), less 0.80 uA (3 sigma over 30 seeds at tt), 1 uA for a bias source fed apart from vin and 1 uA for later circuit changes, rounded down.
     - make open-bias (ibias source at 0 A, core extracted, before the light-load repairs): output within 1% of its level after 615, 1871 and 113 us (tt, ss_cold, ff_hot), supply current at no load 2.25, 1.87 and 3.28 uA and at most 4.92 uA from 20 us on, undershoot of the 10 uA to 4 mA step 285.3, 275.7 and 283.5 mV. Such a part fails the limit at every corner. Quiescent bench on this revision: 19.78 at tt in CI, 19.24 to 20.54 at the three corners (signoff sim quiescent) uA (tt, ss_cold, ff_hot); crossings 18.73 to 21.05 uA.
   * - R28
     - The output has no current limit.
     - minor
     - None in this revision. The datasheet states it, with the current into a short at each corner.
     - make short-output (core extracted, before the light-load repairs): vout falls 30 mV at 77.4, 26.5 and 114.6 mA (tt, ss_cold, ff_hot), and 1 Ohm from vout to vss draws 125.0, 51.6 and 182.4 mA (peaks 125.8, 59.1 and 182.8 mA), with the pass gate at 50 to 84 mV.
   * - R29
     - Undershoot 144.8 mV at ff_hot and 147.4 mV at ff, 70 C and 1.5 V, and 45.75 degrees at ff_hot with no load, against design targets of 135 mV and 50 degrees.
     - minor
     - Cc1 and Cc2 at 1.0 pF each (R36); the booster's fixed sources at 1 uA a side, so that a load edge no longer cuts off the pmos cascode at no load; the bleed at 7.75 uA; and the start-up floor of R22 for the slower start-up. The design failures give the attempts.
     - CI: undershoot 112.4, 98.1 and 133.8 mV, phase margin 53.4, 49.1 and 48.4 degrees (worst; the 50 degree target at ff_hot with no load is missed by 1.6 degrees), quiescent current 19.78 uA. Crossings: every row met; undershoot 96.3 to 136.2 mV (the 135 mV target missed at ff_hot_1v5), phase margin 48.8 degrees at worst, start-up 11.0 to 13.9 us, settle_fine_us 1.30 to 1.83 us; the 20 uA stretch row is missed at four crossings (20.19 to 21.05 uA).
   * - R30
     - A Cps from vin to cc2 carries no current, because cc2 follows vin, and a Cps on cc1 halves the nmos cascode node's pole and spoils the fast pair's damping.
     - critical
     - Cps (1.0 pF, Cc2 plus 60 fF) from the plate into an nfet_01v8_lvt cascode of its own on vbcn, whose drain is the pass gate. Its branch carries a fixed 0.5 uA from pref and ibias units, the fixed sources behind an lvt cascode on vbcp that holds them off until the bias wakes, and an irep part that takes the booster's speed up with the load. An equal branch without Cps on the fold side (the twin) keeps the fold balanced. The published two-level adaptation was not built, because a Cps 0.7 pF larger lowered the rejection at 4 mA (61 to 31.5 dB at tt, schematic) once the booster's current follows the load; the design failures give the attempts.
     - CI, booster on / off at 1 MHz: 13.1 / 4.4, 12.5 / 4.2 and 13.5 / 4.8 dB at 10 uA, 38.2, 34.9 and 41.3 dB at 1 mA, 54.8, 35.0 and 60.9 dB at 4 mA (tt, ss_cold, ff_hot), boost_gain 8.4 dB at worst (ss_cold, 10 uA). The 20 dB row at 10 uA is out of reach after three attempts (pending, psrr_1meg_light), and the 37 dB goal at 4 mA is missed at ss_cold. Phase margin with the booster off 45.73 degrees at worst (phase_margin_boost_off), with it on 45.75 degrees. signoff run signoff/ldo_core.toml with the booster drawn: core_phase_margin 54.6, 50.7 and 45.75 degrees.
   * - R31
     - Switching a booster part in series moves its plate's charge onto the pass gate, 71 to 160 mV, and a comparator without hysteresis makes a limit cycle.
     - major
     - Cps's top plate stays on the injection node, and its bottom plate moves between vin and a copy of vin low-passed at 32 kHz (1 MOhm of res_xhigh_po and 5 pF of nfet_01v8 gate), so boost_off moves no charge at DC. With no second part there is no comparator.
     - CI, modes bench (a 1 ms ramp from 0 to 4 mA and boost_off toggled at no load and at 4 mA): mode_switching 3.7, 2.7 and 5.6 mV from 1.2 V, and the toggles alone move vout by about 0.1 mV on the schematic.
   * - R32
     - No layout holds the test pins' pull-downs.
     - major
     - The five pull-downs (the four test pins and boost_off) are a leaf of their own, ip/ldo_pins.spice, which ldo instantiates. It is not drawn yet (pending).
     - CI simulates it in every bench that uses ldo (function 5.9 mV at worst).
   * - R33
     - The quiescent budget was stale, and under the 20 uA stretch row 1.7 uA was left.
     - minor
     - The booster and its twin take 0.96 uA (1.2 uA budgeted). The light-load repairs added 1 uA of fixed booster source current and took 0.25 uA from the bleed; the soft start's timer and the start-up floor draw nothing once the timer has tripped.
     - CI: iq 19.78 uA at tt (18.29 uA before the booster, 19.25 uA with it), iq_stretch met.
   * - R34
     - With the outer loop opened, the replica bias loop alone is regenerative under mismatch, and the outer loop holds it, but does not act in dropout, at start-up or while a release parks the gate.
     - major
     - None to the circuit: the runs show that nothing latches. The bias loop bench (broken at irep, outer loop open at AC) finds the spread mostly in the booster's fixed units, whose mismatch does not follow the tail's law; units of nine times the area removed every regenerative seed at tt and ff_hot in a schematic trial, at a cost in no-load margin (design failures).
     - make bias-loop: on the revision before the light-load repairs (schematic), the bias loop alone had a gain below -1 in 41 of 174 seeds at no load and 10 uA, from -10.2 to +11.7, nominal +1.2 to +2.9; not repeated on this revision. The fb break starts near -180 degrees in 16 of 180 seeds on this revision (tt 1 and 2, ss_cold 5 and 7, ff_hot 0 and 1 at no load and 10 uA, extracted core), against 26 of 180 before. make latch (dropout to 1.1 V at 4 mA and back at no load, then a 2 ns release, 30 seeds at every corner, extracted core): no seed latches: the quiescent current after the dropout and after the release differs from its value before by at most 0.021% and the output by at most 6 uV; at ss_cold 3 of 30 seeds first found a false operating point of the soft start's xhigh_po resistors at t = 0 (vref_int at -2 V) and never started, so the run starts from zero without an operating point (uic), after which all 30 give figures.
   * - R35
     - Step 6 reads vin current, holding the amplifier's load-following bias, against a limit set for the sink alone.
     - major
     - Limit set for the reading: 3.67 to 4.82 mA.
     - System bench, core extracted: 4.31, 3.98, 4.52 mA (tt, ss_cold, ff_hot).
   * - R36
     - Cc1 drawn at 1.25 times Cc2, against the equal capacitors of the compensation; no row compared them.
     - minor
     - Both 1.0 pF; row cc_equal on the extracted ratio.
     - CI: ratio 1.000, worst phase margin 48.4 degrees.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the specification's ranges, configured in review/crossings.toml: ss at 0 C and 1.95 V, ff at 70 C and 1.5 V, ss at 0 C and 1.5 V with resistors and capacitors low, ff at 70 C and 1.95 V with them high, and sf and fs at 1.8 V and 27 C.
On this revision, with Cc1 and Cc2 at 1.0 pF each, the core extracted and the load step added, every row was met there and every run printed its figures; only the 20 uA stretch row was missed, at ff_hot_rc_high, ss_cold_rc_low, ff_hot_1v5 and fs (20.19, 20.27, 20.29 and 21.05 uA).
The worst phase margin was 48.8 degrees at the locked loads and 51.3 degrees at the loads between them, the output stayed within 1.1990 to 1.2075 V (1.1859 to 1.2250 V over 30 seeds), start-up settled in 11.0 to 13.9 us with a peak of 1.2211 V at most, the undershoot was 96.3 to 136.2 mV (the plan's 135 mV target missed at ff_hot_1v5), the settling to 1.2 mV 1.30 to 1.83 us, the sink gave 3.85 to 4.29 mA with edges of 0.74 to 0.89 us, and the quiescent current was 18.73 to 21.05 uA.

The drawn core
--------------

The table gives each row's worst value at each corner on the schematic core (``make schematic``) and on the extracted core (CI), both on the revision with the booster drawn and before the light-load repairs; ``make schematic`` was not repeated on this revision, whose CI figures are in the README.
The blocks around the core are schematics in both.
Rows whose figures did not move (the test sink's current, edge and delay) are left out.

.. list-table::
   :header-rows: 1
   :widths: 30 12 19 19 19

   * - Row
     - Limit
     - tt, schematic / extracted
     - ss_cold
     - ff_hot
   * - vout_low, V
     - >= 1.17
     - 1.1993 / 1.1993
     - 1.1990 / 1.1990
     - 1.1999 / 1.1999
   * - vout_high, V
     - <= 1.23
     - 1.2038 / 1.2041
     - 1.2029 / 1.2033
     - 1.2053 / 1.2055
   * - vout_low_mismatch, V
     - >= 1.17
     - 1.1908 / 1.1920
     - 1.1893 / 1.1913
     - 1.1931 / 1.1927
   * - vout_high_mismatch, V
     - <= 1.23
     - 1.2183 / 1.2161
     - 1.2178 / 1.2155
     - 1.2195 / 1.2168
   * - iq, uA
     - <= 30
     - 19.18 / 19.25
     -
     -
   * - phase_margin, deg
     - >= 45
     - 53.7 / 54.6
     - 49.1 / 50.7
     - 46.1 / 45.7
   * - phase_margin_between, deg
     - >= 45
     - 56.6 / 57.7
     - 51.6 / 52.8
     - 51.3 / 51.1
   * - phase_margin_boost_off, deg
     - >= 45
     - 53.7 / 54.6
     - 49.1 / 50.7
     - 46.0 / 45.7
   * - undershoot, mV
     - <= 150
     - 114.2 / 122.7
     - 100.7 / 107.7
     - 135.6 / 144.1
   * - settling, us
     - <= 4
     - 3.12 / 3.34
     - 2.97 / 3.28
     - 2.95 / 3.12
   * - overshoot, mV
     - <= 150
     - 38.1 / 41.0
     - 36.1 / 38.8
     - 42.3 / 44.8
   * - psrr_1k, dB
     - >= 46
     - 51.0 / 51.0
     - 47.7 / 48.0
     - 51.2 / 51.2
   * - psrr_100k, dB
     - >= 26
     - 48.9 / 47.1
     - 43.0 / 42.2
     - 49.2 / 47.0
   * - psrr_1meg, dB (stretch)
     - >= 20
     - 55.6 / 54.8
     - 35.8 / 35.0
     - 60.0 / 60.9
   * - psrr_1meg_boost, dB
     - >= 30
     - 40.6 / 38.2
     - 35.8 / 34.9
     - 42.8 / 41.3
   * - psrr_1meg_light, dB
     - >= 20
     - 13.9 / 13.1
     - 13.4 / 12.5
     - 14.1 / 13.5
   * - boost_gain, dB
     - >= 6
     - 9.6 / 8.6
     - 9.3 / 8.4
     - 9.6 / 8.6
   * - line_step, mV
     - <= 50
     - 25.9 / 32.0
     - 28.3 / 34.6
     - 24.7 / 30.0
   * - mode_switching, mV
     - <= 50
     - 3.4 / 3.7
     - 2.4 / 2.7
     - 5.4 / 5.6
   * - startup_time, us
     - <= 20
     - 16.4 / 16.9
     - 18.0 / 18.9
     - 14.4 / 14.8
   * - startup_peak, V
     - <= 1.3
     - 1.209 / 1.210
     - 1.206 / 1.207
     - 1.212 / 1.212
   * - function, mV
     - <= 30
     - 5.2 / 5.9
     - 3.0 / 4.3
     - 5.4 / 5.7
   * - tester_undershoot, mV
     - <= 150
     - 105.5 / 113.4
     - 84.1 / 90.4
     - 130.3 / 138.8

The undershoot grows by 7 to 9 mV at every corner, and the settling by 0.17 to 0.31 us, from the wiring on the pass gate and on drive.
The line bench's deviation grows by 5 to 6 mV and the booster's gain at 1 MHz falls by about 1 dB, because the extracted plate capacitance of Cc2 (40 fF from cc2 to vout) adds to the current that the booster must return; with it removed the rejection at 1 MHz and 1 mA at tt came back by 2.1 dB, and Cps's own 42 fF of plate capacitance returns part of it.
The margin at ff_hot with no load falls by 0.3 degrees to 45.7 degrees, and the extremes of the output under mismatch differ by up to 2.7 mV, because the extracted core draws each finger's own mismatch.
Every row is met on the extracted core but the booster's 20 dB at 10 uA, which stands on the pending list.
The thinnest margins are the no-load phase margin at ff_hot (0.75 degrees), the undershoot at ff_hot (5.9 mV) and PSRR at 1 kHz at ss_cold (2.0 dB).
