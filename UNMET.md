# UNMET: figures not yet met

The one list of what is not met yet. CI prints it; no release is cut while it holds a row.
Tests read it (tests/unmet.py): a figure that is not met must have a row here whose measured
value agrees with the simulation, and a row must go once its figure is met.

| id | figure | target | measured | note |
|---|---|---|---|---|
| `viafinger_hd__fa_1/width` | width of viafinger_hd__fa_1 | < 16 sites (kit fa_1: 16; the issue asks at most 15) | 16 sites | the strip places in 15 sites (6.86 um: one strip, two-finger output inverter); routing the three input buses, cobar to e6 and the two n-p joins with pins on li1 and met1 as the last layer needs 16 (reports/viafinger_hd__fa_1.md) |
| `viafinger_hd__fa_1/worst_energy_per_transition@0.005pF/tt` | worst internal energy per output transition of viafinger_hd__fa_1, 0.005 pF, tt | <= kit fa_1 (28.405 fJ) | 29.481 fJ | the sweep's sizing (carry p 0.55, sum n 0.36) trades it for 15 % less worst delay; mean energy is 0.99x (reports/viafinger_hd__fa_1.md) |
| `viafinger_hd__fa_1/worst_energy_per_transition@0.02pF/tt` | worst internal energy per output transition of viafinger_hd__fa_1, 0.02 pF, tt | <= kit fa_1 (28.765 fJ) | 29.851 fJ | as above |
| `viafinger_hd__fa_1/worst_energy_per_transition@0.005pF/ss` | worst internal energy per output transition of viafinger_hd__fa_1, 0.005 pF, ss | <= kit fa_1 (24.140 fJ) | 24.793 fJ | as above |
| `viafinger_hd__fa_1/worst_energy_per_transition@0.02pF/ss` | worst internal energy per output transition of viafinger_hd__fa_1, 0.02 pF, ss | <= kit fa_1 (24.455 fJ) | 25.126 fJ | as above |
| `viafinger_hd__fa_1/worst_leakage/ss` | worst leakage over the input vectors of viafinger_hd__fa_1, ss | <= kit fa_1 (36.622 pW) | 39.701 pW | the 0.36 um sum-stage nfets (special_nfet_01v8); mean leakage is 0.996x at ss, 0.94x at tt |
| `viafinger_hd__fa_1/input_cap_B/tt` | input capacitance of pin B of viafinger_hd__fa_1, tt | <= 1.1x kit fa_1 (6.5630 fF) | 7.2750 fF | B drives two 0.55 um carry-stage pfets; the kit's B is its lightest input |
| `viafinger_hd__fa_1/input_cap_B/ss` | input capacitance of pin B of viafinger_hd__fa_1, ss | <= 1.1x kit fa_1 (6.8627 fF) | 7.6387 fF | as above |
