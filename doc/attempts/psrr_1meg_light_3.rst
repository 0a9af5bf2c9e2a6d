Rejection at 1 MHz and 10 uA: fixed 0.5 uA and irep, as built
=============================================================

The booster as built: a fixed 0.5 uA (two pref source units behind a cascode on vbcp, two ibias sink units) plus irep through a vbnf unit, with a twin branch on the fold side.

Run: CI's ``signoff run signoff/bidlo.toml``, core extracted.

Result: 13.1 / 12.5 / 13.5 dB at tt / ss_cold / ff_hot against the 20 dB row.
An ideal 1 uA bias in place of the fixed part gave 19.9 dB at tt (schematic), and each doubling of the booster's current gained about 6 dB, so 20 dB at every corner needs about 1.5 uA a side, past the budget.
