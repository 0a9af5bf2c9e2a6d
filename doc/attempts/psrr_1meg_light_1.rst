Rejection at 1 MHz and 10 uA: booster on the output sinks
=========================================================

The booster's cascode took one of the four output sink units a side (five units on each side, 0.55 uA in the booster), so that it cost no quiescent current.

Run: ``signoff sim signoff/bidlo.toml psrr --schematic --corner tt,ss_cold,ff_hot --at iload=1e-5``, on the core of that revision.

Result: 12.2 to 14.5 dB at 1 MHz and 10 uA against the 20 dB row, and 1.2 degrees of phase margin lost at ff_hot with no load, because the mirror units carry the fold's signal into the booster's slow node.
