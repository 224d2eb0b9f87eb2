# UNMET: figures not yet met

The one list of what is not met yet. CI prints it; no release is cut while it holds a row.
Tests read it (tests/unmet.py): a figure that is not met must have a row here whose measured
value agrees with the simulation, and a row must go once its figure is met.

| id | figure | target | measured | note |
|---|---|---|---|---|
| `viafinger_hd__fa_1/width` | width of viafinger_hd__fa_1 | < 16 sites (kit fa_1: 16; the issue asks at most 15) | 16 sites | the strip places in 15 sites (6.86 um: one strip, two-finger output inverter); routing the three input buses, cobar to e6 and the two n-p joins with pins on li1 and met1 as the last layer needs 16 (reports/viafinger_hd__fa_1.md) |
| `viafinger_hd__fa_1/worst_energy_per_transition@0.005pF/tt` | worst internal energy per output transition of viafinger_hd__fa_1, 0.005 pF, tt | <= kit fa_1 (28.405 fJ) | 29.193 fJ | no swept sizing that keeps the kit's output stage meets it; the chosen one trades it for 15-18 % less worst delay; mean energy is 0.98x (reports/viafinger_hd__fa_1.md, reports/data/viafinger_hd__fa_1_sweep.md) |
| `viafinger_hd__fa_1/worst_energy_per_transition@0.02pF/tt` | worst internal energy per output transition of viafinger_hd__fa_1, 0.02 pF, tt | <= kit fa_1 (28.765 fJ) | 29.563 fJ | as above |
| `viafinger_hd__fa_1/worst_energy_per_transition@0.005pF/ss` | worst internal energy per output transition of viafinger_hd__fa_1, 0.005 pF, ss | <= kit fa_1 (24.140 fJ) | 24.561 fJ | as above |
| `viafinger_hd__fa_1/worst_energy_per_transition@0.02pF/ss` | worst internal energy per output transition of viafinger_hd__fa_1, 0.02 pF, ss | <= kit fa_1 (24.455 fJ) | 24.893 fJ | as above |
| `viafinger_hd__fa_1/worst_leakage/ss` | worst leakage over the input vectors of viafinger_hd__fa_1, ss | <= kit fa_1 (36.622 pW) | 39.701 pW | fails in every swept sizing, the kit's included (1.088x): it follows from which input sits where in the stacks (the 3-stack is ordered A-CIN-B for pin access); mean leakage is 0.997x at ss, 0.94x at tt |
| `viafinger_hd__ha_1/worst_energy_per_transition@0.005pF/tt` | worst internal energy per output transition of viafinger_hd__ha_1, 0.005 pF, tt | <= kit ha_1 (22.423 fJ) | 27.125 fJ | the 9-site order hangs the OAI21's t on sumb: it swings in the four arcs that switch both outputs; every swept sizing fails it (reports/viafinger_hd__ha_1.md, reports/data/viafinger_hd__ha_1_sweep.md) |
| `viafinger_hd__ha_1/worst_energy_per_transition@0.02pF/tt` | worst internal energy per output transition of viafinger_hd__ha_1, 0.02 pF, tt | <= kit ha_1 (22.833 fJ) | 27.500 fJ | as above |
| `viafinger_hd__ha_1/worst_energy_per_transition@0.005pF/ss` | worst internal energy per output transition of viafinger_hd__ha_1, 0.005 pF, ss | <= kit ha_1 (19.166 fJ) | 23.239 fJ | as above |
| `viafinger_hd__ha_1/worst_energy_per_transition@0.02pF/ss` | worst internal energy per output transition of viafinger_hd__ha_1, 0.02 pF, ss | <= kit ha_1 (19.529 fJ) | 23.567 fJ | as above |
| `viafinger_hd__ha_1/mean_energy_per_transition@0.005pF/tt` | mean internal energy per output transition of viafinger_hd__ha_1, 0.005 pF, tt | <= kit ha_1 (18.657 fJ) | 21.220 fJ | as above (the kit's t swings in the two SUM-only arcs, ours in the other four) |
| `viafinger_hd__ha_1/mean_energy_per_transition@0.02pF/tt` | mean internal energy per output transition of viafinger_hd__ha_1, 0.02 pF, tt | <= kit ha_1 (19.033 fJ) | 21.597 fJ | as above |
| `viafinger_hd__ha_1/mean_energy_per_transition@0.005pF/ss` | mean internal energy per output transition of viafinger_hd__ha_1, 0.005 pF, ss | <= kit ha_1 (15.917 fJ) | 18.324 fJ | as above |
| `viafinger_hd__ha_1/mean_energy_per_transition@0.02pF/ss` | mean internal energy per output transition of viafinger_hd__ha_1, 0.02 pF, ss | <= kit ha_1 (16.241 fJ) | 18.650 fJ | as above |
| `viafinger_hd__ha_1/mean_leakage/ss` | mean leakage over the input vectors of viafinger_hd__ha_1, ss | <= kit ha_1 (27.210 pW) | 27.945 pW | fails in every swept sizing; tt is 0.93x |
| `viafinger_hd__ha_1/worst_leakage/ss` | worst leakage over the input vectors of viafinger_hd__ha_1, ss | <= kit ha_1 (29.481 pW) | 33.494 pW | state A=B=1: t at sumb's level minus a threshold (the kit's at VGND); fails in every swept sizing; tt is 0.995x |
