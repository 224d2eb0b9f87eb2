# UNMET: figures not yet met

The one list of what is not met yet. CI prints it; no release is cut while it holds a row.
Tests read it (tests/unmet.py): a figure that is not met must have a row here whose measured
value agrees with the simulation, and a row must go once its figure is met.

| id | figure | target | measured | note |
|---|---|---|---|---|
| `viafinger_hd__fa_1/width` | width of viafinger_hd__fa_1 | < 16 sites (kit fa_1: 16; the issue asks at most 15) | 16 sites | the strip places in 15 sites (6.86 um: one strip, two-finger output inverter); routing the three input buses, cobar to e6 and the two n-p joins with pins on li1 and met1 as the last layer needs 16 (reports/viafinger_hd__fa_1.md) |
