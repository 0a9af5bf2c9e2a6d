Rejection at 1 MHz and 10 uA: two sink units a side
===================================================

Two of six output sink units a side fed the booster, which put 1.3 uA into it, past the 1.2 uA that the quiescent budget gives the booster.

Run: ``signoff sim signoff/bidlo.toml psrr --schematic --corner tt,ss_cold,ff_hot --at iload=1e-5`` and the stability bench at ff_hot with no load, on the core of that revision.

Result: 16.2 to 17.6 dB at 1 MHz and 10 uA against the 20 dB row, and 45.1 degrees at ff_hot with no load.
