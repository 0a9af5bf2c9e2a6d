# Bidlo

Bidlo is a capacitor-less low-dropout regulator, a hard macro on SKY130 for a remotely powered cortical implant.
It regulates 1.2 V at 0 to 4 mA from a rectified supply of 1.5 to 1.95 V, at 0 to 70 C, with no external capacitor.
The loop uses symmetric single-ended cascode compensation: the folded-cascode error amplifier carries Cc1 on its NMOS cascode node and an equal Cc2 on its PMOS cascode node (1.0 pF each), as in "A fully on-chip LDO voltage regulator with 37 dB PSRR at 1 MHz for remotely powered biomedical implants" (Majidzadeh et al., Section 2.1).
The amplifier's tail and cascode currents follow the load through a 1:800 replica of the pass device, so the loop is slow and stable at no load and fast at 4 mA, and the fast loop through Cc1, Cc2 and the pass gate stays damped at every load.
A soft start filters the reference while the output comes up and then hands it to the amplifier directly, so that the loop alone sets the settling after a load step.
A PSRR booster returns the current that Cc2 draws from a moving supply to the pass gate through a cascode of its own, so the output holds still at the inductive link's 1 MHz carrier and through its supply steps, and a pin, boost_off, switches it off.
A production tester steps an on-chip load sink and observes the output through a 4-bit word that it clocks in.

## Block diagram

```
 vin ─────┬──────────────┬─────────────────────────────┐
          │              │                             │
 ibias ─► ldo_bias ─────► ldo_core ────────────────────┴─ vout ─┬─ ldo_output_cap (100 pF)
          ▲  bias     (amplifier, Cc1, Cc2, pass device)        ├─ ldo_ladder (with Cff) ─ fb ─► ldo_core
          └── replica current                                   ├─ ldo_test_sink ◄─ sink enables
 vref ─► ldo_soft_start ─ vref_int ─► ldo_core                  └─ ldo_observe ─► tst_out
          └─ armed (start-up) ─► ldo_bias
 boost_off ─► ldo_pins (pull-downs) ─► ldo_core (PSRR booster, Cps from vin onto the pass gate)
 tst_rst_n, tst_clk, tst_din, tst_load ─► ldo_pins ─► test logic (SystemVerilog) ─► sink enables, observe enable
```

## Pins

| Pin | Direction | Use |
|---|---|---|
| vin | supply | rectified supply, 1.5 to 1.95 V |
| vss | ground | |
| vout | output | 1.2 V, 0 to 4 mA, 100 pF inside |
| vref | input | 0.6 V reference, a gate input |
| ibias | input | 1 uA bias current sunk by the macro |
| tst_rst_n | input | test logic reset, pulled down inside |
| tst_clk | input | tester clock, up to 10 MHz, pulled down inside |
| tst_din | input | serial word, MSB first, sampled on the rising edge of tst_clk, pulled down inside |
| tst_load | input | low: shift; high: the first rising edge applies the word; pulled down inside |
| tst_out | output | vout through the observe switch, for a 10 pF tester load |
| boost_off | input | high: the PSRR booster is off; low or open (pulled down inside) in normal use |

The word's bits are [1:0] sink level (00 off, 01 10 uA, 10 1 mA, 11 4 mA), [2] strobe and [3] observe.
With the strobe set, the edge that applies the word leaves the sink at 10 uA, and each further rising edge of tst_clk with tst_load high toggles it between 10 uA and the selected level, so the tester sets the step rate by its clock.
The 10 uA leg stays on beneath the 1 mA and 4 mA levels, and each upper leg ramps over 0.8 us (10 to 90%) from its enable.
An open or grounded test pin holds the logic in reset, with the sink off and the switch open.

## Results

The core (error amplifier, Cc1, Cc2, PSRR booster, pass device and replica) is drawn by layout/ldo_core.py and extracted by the sign-off (Magic, capacitance only); the ladder, soft start, bias, output capacitor, test sink, observe switch and pin pull-downs are schematics with their estimated wire loads.
Every figure below is from the sign-off run `signoff run signoff/bidlo.toml` that `make check` starts, with the core extracted, and its table is left in build/signoff/bidlo/spec/table.md.
Each cell gives the worst value at that corner over the row's supplies, loads and observe settings, with the booster on unless the row says otherwise.
Phase margins are the worse of the loop broken at the pass gate and at fb.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output, lowest over 0 to 4 mA and 1.5 to 1.95 V | >= 1.17 V | 1.1993 | 1.1990 | 1.1999 |
| Output, highest over 0 to 4 mA and 1.5 to 1.95 V | <= 1.23 V | 1.206 | 1.205 | 1.207 |
| Output under mismatch, lowest, 30 seeds, 1.5 and 1.95 V | >= 1.17 V | 1.187 | 1.186 | 1.190 |
| Output under mismatch, highest, 30 seeds, 1.5 and 1.95 V | <= 1.23 V | 1.223 | 1.223 | 1.223 |
| Quiescent current, no load, 1.8 V | <= 30 uA (stretch 20) | 19.78 | | |
| Phase margin, 0, 10 uA and 4 mA, observe open and closed | >= 45 deg | 53.4 | 49.1 | 48.4 |
| Phase margin, 100 uA, 400 uA and 1 mA (project row) | >= 45 deg | 56.8 | 51.6 | 53.9 |
| Phase margin with the booster off, 0, 10 uA and 4 mA (project row) | >= 45 deg | 53.4 | 49.0 | 48.4 |
| Undershoot, 10 uA to 4 mA in 1 us | <= 150 mV | 112.4 | 98.1 | 133.8 |
| Settling to 3 mV | <= 4 us | 1.31 | 1.39 | 1.19 |
| Settling to 1.2 mV (project row; goal 1.6 us) | <= 3 us | 1.55 | 1.67 | 1.38 |
| Overshoot on release | <= 150 mV | 41.4 | 38.8 | 45.9 |
| PSRR at 1 kHz, 4 mA | >= 46 dB | 50.6 | 47.7 | 51.1 |
| PSRR at 100 kHz, 4 mA | >= 26 dB | 50.8 | 47.0 | 51.3 |
| PSRR at 1 MHz, 4 mA (stretch) | >= 20 dB | 49.2 | 34.5 | 50.5 |
| PSRR at 1 MHz, 1 mA and 4 mA (project row) | >= 30 dB | 37.1 | 34.2 | 39.6 |
| PSRR at 1 MHz, 10 uA (project row, pending) | >= 20 dB | 13.5 | 12.9 | 14.0 |
| PSRR at 1 MHz, booster on less off, 10 uA to 4 mA (project row) | >= 6 dB | 8.5 | 8.1 | 8.6 |
| Supply edge 1.5 to 1.95 V and back in 1 us, 0, 10 uA and 4 mA (project row) | <= 50 mV | 34.0 | 37.6 | 31.2 |
| Load ramp and boost_off toggles, from 1.2 V (project row) | <= 50 mV | 5.2 | 2.3 | 7.4 |
| Start-up settling to 1%, vin 0 to 1.5, 1.8 and 1.95 V in 10 us | <= 20 us | 11.9 | 13.2 | 11.4 |
| Start-up peak | <= 1.3 V | 1.213 | 1.210 | 1.220 |
| Test sink at its 4 mA setting | 3.2 to 4.8 mA | 4.12 | 3.85 | 4.29 |
| Test sink edge, 10 to 90% (project row) | 0.6 to 1.0 us | 0.79 | 0.84 | 0.78 |
| Test sink, enable to 10% of the step (project row) | <= 0.2 us | 0.12 | 0.14 | 0.12 |
| Observed output error, 10 pF tester load | <= 3 mV | < 0.1 | < 0.1 | < 0.1 |
| Whole macro under the tester's sequence | <= 30 mV | 5.2 | 7.6 | 8.3 |
| Undershoot of the tester's 10 uA to 4 mA step (project row) | <= 150 mV | 104.3 | 84.4 | 129.4 |
| Cc1 over Cc2, as drawn and extracted (project row) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 70 C, resistors and capacitors low).
The core's own configuration, `signoff run signoff/ldo_core.toml`, passes DRC (KLayout and Magic), LVS and its locked row, the phase margin at 0, 10 uA and 4 mA with the core extracted (worst 48.4 degrees, ff_hot, no load), and its layout fault fails LVS.
The stretch row on the quiescent current is met at the three corners, with 0.22 uA to spare, and missed at four crossings (20.19 to 21.05 uA, at ff_hot_rc_high, ss_cold_rc_low, ff_hot_1v5 and fs); the stretch row on PSRR at 1 MHz is met.
The soft start hands vref_int to the reference 22 to 35 us after the supply starts, so the settling to 1.2 mV takes 1.4 to 1.7 us where it took 4.7 to 6.1 us; the published regulator's 1.6 us is a goal, missed at ss_cold.
Until the hand-over two more tail floor units speed the start-up, which now settles within 13.2 us.
The booster adds 8.1 to 21.7 dB of rejection at 1 MHz.
Its rejection at 10 uA misses the project's 20 dB (12.85 dB at ss_cold): the booster's injection node is too slow there for the current that the quiescent budget leaves it, and that row stands on the pending list as out of reach after three attempts, as does the published regulator's 37 dB at 4 mA (a goal, 34.5 dB at ss_cold).
The Verilog-A model's undershoot lies within 1.9, 6.7 and 6.2% of the extracted transistors' (tt, ss_cold, ff_hot, CI on this revision).
The logic's testbench finds no error and its reset test no unknown output, and the logic's OpenROAD flow closes with 45.98 ns of setup slack, 0.139 ns of hold slack and no violation.
The thinnest margins are the phase margin at ff_hot with no load (3.4 degrees) and at ss_cold and 4 mA (4.1 degrees), PSRR at 1 kHz at ss_cold (1.7 dB) and the highest output under mismatch at ss_cold (6.6 mV).
The design targets of the plan are missed in places: the phase margin target of 55 degrees, the undershoot target of 100 mV at ff_hot and tt and of 135 mV at the crossings (136.2 mV at ff_hot_1v5), and the damping of 0.5, which sizing/loop.py puts at 0.45 at ss_cold and 4 mA.
Under mismatch (`make stability-mismatch`, 30 seeds at ff_hot with no load and 10 uA) the phase margin falls to 43.85 degrees, 2 of 120 cases lie below 45 degrees, and in two seeds at 10 uA the loop broken at fb starts at -178 degrees, where the replica bias loop alone is regenerative; that item stays on the pending list. `make latch` shows that no seed latches through dropout and a fast release (30 seeds at each corner, this revision): the quiescent current returns within 0.021% and the output within 4 uV.
The logic's own testbench and reset test (bench logic) and its OpenROAD flow (bench flow) are part of the sign-off, and signoff/pending lists every open item, with every leaf block but the core not yet drawn.
The datasheet (doc/datasheet.rst) gives every row at every corner, regulation, noise and the curves, and the tester procedure (doc/tester.rst) gives the production test with its limits.
The design review table in doc/ gives the runs outside CI with their figures, and the design failures beside it record what failed on the way and why.

![The drawn core, 80 um by 119.1 um: the pass device across the top, the source stack, the input pair between Cc2 (left) and Cc1 (right), the sink stack, the booster's branch and Cps on the left and its low-pass at the bottom](doc/layout_core.png)

![vout after a 200 uA step at 4 mA, schematic, from make smallstep](doc/ring_4ma.png)

## Getting started

The project needs the tools of the machine image: ngspice 45, Icarus Verilog 13 with ngspice's d_cosim (ivlng), Magic, netgen and KLayout (which the sign-off runs on the drawn core), Yosys, OpenROAD and the OpenROAD flow scripts in $FLOW_HOME (the logic's flow), OpenVAF (the Verilog-A model), the SKY130 PDK in $PDK_ROOT, and `signoff`, the project's sign-off command.
Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list.

On a fresh machine, this command installs the Python packages and runs the main job (the build and the whole sign-off):

    bash .ci/setup && make signoff

This one installs them and passes the tests (pytest, the whole sign-off, then the pending list), as CI does through `.ci/run`:

    bash .ci/setup && make check

`make loop` prints the loop sizing table (every closed-loop root below ten times the crossover at each corner and load, with the least-damped pair marked, and the supply rejection at 1 MHz with the booster on and off).
The runs outside CI are `make review` (the first review's one-off runs), `make smallstep` (the ring of a 5% load step at 100 uA, 1 mA and 4 mA, which also draws doc/ring_4ma.png), `make sinkstep` (the load step with the test sink as the load), `make mismatch` (200 seeds of the regulation bench at every corner and both supply ends, and 30 seeds of the amplifier's input offset), `make crossings` (each block's shortest bench at the crossings of process, supply, temperature and passives), `make schematic` (every bench of the sign-off on the schematic core, beside CI's extracted one), `make stability-mismatch` (the phase margin under 30 seeds at ff_hot with no load and 10 uA), `make noise` (the output noise at tt), `make layout-png` (the picture of the drawn core, with KLayout's Python in $PYTHON_EXE), `make model-records` (the Verilog-A model's undershoot against edge time and step size, and its output under supply ripple), `make latch` (dropout at 4 mA and back at no load, then a 2 ns release, over 30 seeds at every corner, with the quiescent current after each event), `make bias-loop` (the replica bias loop broken at irep with the outer loop open, and the count of fb breaks that start near -180 degrees, over 30 seeds), `make open-bias` (a power-up with the ibias source at 0 A at every corner, then the load step; about 20 minutes at ss_cold), `make short-output` (a load sweep to 200 mA and a 1 Ohm short on vout at every corner) and `make datasheet` (the datasheet's tables and curves, from the runs of `make check`, `make noise` and `make model-records`).
`make logic` and `make flow` run the logic's testbench and its OpenROAD flow as the sign-off does.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top `ldo` (ip/ldo.spice) |
| rtl/ | the test logic |
| tb/ | the test logic's self-checking testbench and reset test |
| flow/ | the OpenROAD flow script of the test logic, its configuration and SDC |
| sizing/ | gm/ID table builder, table reader and loop sizing script |
| layout/ | the gdstk script of the core and its picture's renderer |
| benches/ | one ngspice deck a bench |
| measure/ | the benches' measurements, run as each bench's post |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| review/ | the configuration of the design review's one-off runs |
| tests/ | pytest tests, own inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, tester procedure, design review table, design failures, and the pictures and tables that make datasheet generates |
