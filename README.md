# Bidlo

Bidlo is a capacitor-less low-dropout regulator, a hard macro on SKY130 for a remotely powered cortical implant.
It regulates 1.2 V at 0 to 4 mA from a rectified supply of 1.5 to 1.95 V, at 0 to 70 C, with no external capacitor.
The loop uses symmetric single-ended cascode compensation: the folded-cascode error amplifier carries Cc1 on its NMOS cascode node and an equal Cc2 on its PMOS cascode node, as in "A fully on-chip LDO voltage regulator with 37 dB PSRR at 1 MHz for remotely powered biomedical implants" (Majidzadeh et al., Section 2.1).
The amplifier's bias follows the load through a 1:800 replica of the pass device, so the loop is slow and stable at no load and fast at 4 mA.
A production tester steps an on-chip load sink and observes the output through a 4-bit word that it clocks in.

## Block diagram

```
 vin ─────┬──────────────┬─────────────────────────────┐
          │              │                             │
 ibias ─► ldo_bias ─────► ldo_core ────────────────────┴─ vout ─┬─ ldo_output_cap (100 pF)
          ▲  bias     (amplifier, Cc1, Cc2, pass device)        ├─ ldo_ladder (with Cff) ─ fb ─► ldo_core
          └── replica current                                   ├─ ldo_test_sink ◄─ sink enables
 vref ─► ldo_soft_start ─ vref_int ─► ldo_core                  └─ ldo_observe ─► tst_out
 tst_rst_n, tst_clk, tst_din, tst_load ─► test logic (SystemVerilog) ─► sink enables, observe enable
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

The word's bits are [1:0] sink level (00 off, 01 10 uA, 10 1 mA, 11 4 mA), [2] strobe (not acted on yet) and [3] observe.
An open or grounded test pin holds the logic in reset, with the sink off and the switch open.

## Results

Every figure below is from the schematic netlists (no layout is drawn yet), from the sign-off run `signoff run signoff/bidlo.toml` that `make check` starts, whose table is left in build/signoff/bidlo/spec/table.md.
Each cell gives the worst value at that corner over the row's supplies and loads.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output, lowest over 0 to 4 mA and 1.5 to 1.95 V | >= 1.17 V | 1.1995 | 1.1994 | 1.1997 |
| Output, highest over 0 to 4 mA and 1.5 to 1.95 V | <= 1.23 V | 1.2018 | 1.2015 | 1.2028 |
| Output under mismatch, 30 seeds, 1.5 and 1.95 V | 1.17 to 1.23 V | 1.1818 to 1.2115 | | |
| Quiescent current, no load, 1.8 V | <= 30 uA (stretch 20) | 8.00 | | |
| Phase margin, 0, 10 uA and 4 mA, observe open and closed | >= 45 deg | 57.0 | 60.7 | 51.2 |
| Crossover at 4 mA (not a row) | | 3.10 MHz | 2.44 MHz | 3.48 MHz |
| Undershoot, 10 uA to 4 mA in 1 us | <= 150 mV | 99.3 | 89.8 | 114.3 |
| Settling to 3 mV | <= 4 us | 1.90 | 1.54 | 1.97 |
| Overshoot on release | <= 150 mV | 64.9 | 61.9 | 71.3 |
| PSRR at 1 kHz, 4 mA | >= 46 dB | 58.3 | 52.9 | 57.3 |
| PSRR at 100 kHz, 4 mA | >= 26 dB | 35.7 | 34.3 | 36.6 |
| PSRR at 1 MHz, 4 mA (stretch) | >= 20 dB | 16.1 | 14.8 | 16.9 |
| Start-up settling to 1%, vin 0 to 1.5, 1.8 and 1.95 V in 10 us | <= 20 us | 13.1 | 15.2 | 14.6 |
| Start-up peak | <= 1.3 V | 1.204 | 1.202 | 1.249 |
| Test sink at its 4 mA setting | 3.2 to 4.8 mA | 4.13 | 3.76 | 4.34 |
| Observed output error, 10 pF tester load | <= 3 mV | < 0.001 | < 0.001 | < 0.001 |
| Whole macro under the tester's sequence | <= 30 mV | 1.50 | 0.55 | 2.84 |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 70 C, resistors and capacitors low).
The stretch row for PSRR at 1 MHz is missed at every corner.
The Verilog-A model, the logic's own testbench and reset test, the logic's OpenROAD flow and the drawn core are not built yet, and signoff/pending lists them with every other open item.

## Getting started

The project needs the tools of the machine image: ngspice 45, Icarus Verilog 13 with ngspice's d_cosim (ivlng), the SKY130 PDK in $PDK_ROOT, and `signoff`, the project's sign-off command.
Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list.

On a fresh machine, this command installs the Python packages and runs the main job (the build and the whole sign-off):

    bash .ci/setup && make signoff

This one installs them and passes the tests (pytest, the whole sign-off, then the pending list), as CI does through `.ci/run`:

    bash .ci/setup && make check

`make review` repeats the design review's one-off runs, and `make loop` prints the loop sizing table.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top `ldo` (ip/ldo.spice) |
| rtl/ | the test logic |
| sizing/ | gm/ID table builder, table reader and loop sizing script |
| benches/ | one ngspice deck a bench |
| measure/ | the benches' measurements, run as each bench's post |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| review/ | the configuration of the design review's one-off runs |
| tests/ | pytest tests, own inputs (cases/) and planted faults (faults/) |
| doc/ | design review table and design failures |
