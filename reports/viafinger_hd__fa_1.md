# viafinger_hd__fa_1

The 28-transistor mirror full adder, COUT = maj(A,B,CIN), SUM = A^B^CIN. Function COUT = (A&B) | (A&CIN) | (B&CIN), SUM = (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN); inputs A, B, CIN; drive 1; 16 sites (7.36 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__fa_1 (16 sites).

(CellDef.notes: narrower True, sites 16.)

![layout of viafinger_hd__fa_1](img/viafinger_hd__fa_1.png)

## Layout

14 gate columns, left to right; pitch = distance from the previous gate centre (the first: from the left cell edge); the diffusion between a gate and the one before it is contacted, left uncontacted (a node joining two series devices only) or broken.

| column | gate | pitch (um) | diffusion before it |
|---:|---|---:|---|
| 1 | cobar | 0.530 | cell edge |
| 2 | A | 0.580 | contacted |
| 3 | B | 0.360 | uncontacted |
| 4 | CIN | 0.480 | contacted |
| 5 | A | 0.420 | contacted |
| 6 | B | 0.420 | contacted |
| 7 | B | 0.940 | break |
| 8 | CIN | 0.420 | contacted |
| 9 | A | 0.420 | contacted |
| 10 | cobar | 0.420 | contacted |
| 11 | CIN | 0.420 | contacted |
| 12 | B | 0.420 | uncontacted |
| 13 | A | 0.425 | uncontacted |
| 14 | sumbar | 0.575 | contacted |

Pitches: 9 contacted, 3 uncontacted, 1 break. Sum of the pitches plus 0.530 um from the last gate to the right edge: 7.360 um; 16 sites = 7.36 um.

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, with mean energy per transition (tt and ss) at most the kit's, mean leakage at most the kit's and the largest input capacitance at most 1.1x the kit's (ratio ours/kit rounded to 4 decimals), the smallest worst delay at ss and the larger comparison load; equal values keep the earlier variant. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean leakage tt (pW) | max input cap tt (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 348.4 | 439.9 | 1325 | 1503 | 783.5 | 953.4 | 23.15 | 19.62 | 36.62 | 7.592 | - |
| cdl | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 563 | 666.2 | 347.8 | 439.6 | 1279 | 1458 | 778.5 | 948.6 | 22.98 | 19.44 | 36.62 | 7.155 | meets the rule |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 551.3 | 654.5 | 345.1 | 436.8 | 1249 | 1428 | 779.7 | 949.9 | 22.8 | 19.29 | 36.66 | 7.026 | fails: mean leakage tt (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 554.1 | 657 | 342.4 | 433.9 | 1296 | 1475 | 774.8 | 944.4 | 22.65 | 19.13 | 36.69 | 7.031 | fails: mean leakage tt (pW) |
| carry+sum n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 542.5 | 645.4 | 339.7 | 431.1 | 1266 | 1445 | 776 | 945.6 | 22.47 | 18.98 | 36.73 | 6.902 | fails: mean leakage tt (pW) |
| carry p 0.50 (chosen) | 0.42 | 0.5 | 0.42 | 0.42 | 0.65 | 1 | 507.9 | 611 | 333.2 | 424.1 | 1139 | 1316 | 724.1 | 891.4 | 23.12 | 19.59 | 34.39 | 7.321 | chosen |
| sum p 0.50 | 0.42 | 0.42 | 0.42 | 0.5 | 0.65 | 1 | 569 | 672.3 | 338.9 | 429.6 | 1293 | 1472 | 742.1 | 908.8 | 23.38 | 19.83 | 34.82 | 7.317 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| sum n 0.50 | 0.42 | 0.42 | 0.5 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv p 0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 0.84 | 559.4 | 680.9 | 344.1 | 445 | 1265 | 1472 | 766.3 | 950.7 | 22.27 | 18.81 | 35.77 | 7.138 | meets the rule |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | 549 | 670.5 | 347.6 | 455 | 1243 | 1450 | 764.1 | 958.1 | 21.63 | 18.32 | 35.73 | 7.156 | meets the rule |
| inv 0.50/0.75 | 0.42 | 0.42 | 0.42 | 0.42 | 0.5 | 0.75 | 544.8 | 679.1 | 342.6 | 456.8 | 1236 | 1473 | 761.6 | 973.7 | 20.94 | 17.73 | 35.23 | 7.155 | meets the rule |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- carry n 0.50: Magic DRC in context: 12 errors Local interconnect spacing < 34 (li.3) x12
- sum n 0.50: Magic DRC in context: 64 errors Local interconnect spacing < 34 (li.3) x56; Core local interconnect spacing < 28 (li.c2) x8
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: carry p 0.50 (carry n 0.42, carry p 0.5, sum n 0.42, sum p 0.42, inv n 0.65, inv p 1).

## Against sky130_fd_sc_hd__fa_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__fa_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 18 arcs: every input to every output under every sensitizing side-input vector (9 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 562.97 | 581.92 | 0.9674 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 666.17 | 685.03 | 0.9725 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 1278.95 | 1325.11 | 0.9652 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 1457.53 | 1503.39 | 0.9695 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 347.78 | 348.36 | 0.9983 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 439.57 | 439.95 | 0.9991 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 778.46 | 783.46 | 0.9936 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 948.63 | 953.43 | 0.9950 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 28.113 | 28.405 | 0.9897 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | tt | 28.466 | 28.765 | 0.9896 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | ss | 23.891 | 24.140 | 0.9897 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | ss | 24.212 | 24.455 | 0.9901 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | tt | 22.978 | 23.150 | 0.9925 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 23.318 | 23.516 | 0.9916 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 19.445 | 19.623 | 0.9909 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 19.749 | 19.942 | 0.9903 | ratio <= 1 | met |
| mean leakage (pW) | tt | 36.622 | 36.622 | 1.0000 | ratio <= 1 | met |
| mean leakage (pW) | ss | 35.029 | 35.078 | 0.9986 | ratio <= 1 | met |
| worst leakage (pW) | tt | 43.252 | 43.253 | 1.0000 | ratio <= 1 | met |
| worst leakage (pW) | ss | 36.516 | 36.622 | 0.9971 | ratio <= 1 | met |
| input cap A (fF) | tt | 7.1554 | 7.5918 | 0.9425 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 6.9155 | 6.5630 | 1.0537 | ratio <= 1.1 | met |
| input cap CIN (fF) | tt | 4.7555 | 4.9548 | 0.9598 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 7.2200 | 7.9253 | 0.9110 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 7.2160 | 6.8627 | 1.0515 | ratio <= 1.1 | met |
| input cap CIN (fF) | ss | 4.9883 | 5.2358 | 0.9527 | ratio <= 1.1 | met |
| max_capacitance COUT (pF) | tt | 0.1600 | 0.1600 | 1.0000 | ratio >= 0.95 | met |
| max_capacitance SUM (pF) | tt | 0.1600 | 0.1598 | 1.0013 | ratio >= 0.95 | met |

Every aim is met.

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 16 | 16 | 1.0000 | 16 | 16 | 1.0000 |
| nfet W total (um) | 6.34 | 6.34 | 1.0000 | 6.34 | 6.34 | 1.0000 |
| pfet W total (um) | 7.04 | 7.04 | 1.0000 | 7.04 | 7.04 | 1.0000 |
| A->COUT positive_unate cell_rise @ 0.005 pF (ps) | 190.24 | 196.61 | 0.9676 | 375.85 | 393.37 | 0.9555 |
| A->COUT positive_unate cell_rise @ 0.02 pF (ps) | 293.81 | 300.14 | 0.9789 | 554.60 | 572.04 | 0.9695 |
| A->COUT positive_unate cell_fall @ 0.005 pF (ps) | 415.60 | 437.05 | 0.9509 | 954.99 | 1025.56 | 0.9312 |
| A->COUT positive_unate cell_fall @ 0.02 pF (ps) | 501.73 | 523.81 | 0.9578 | 1128.57 | 1201.24 | 0.9395 |
| A->COUT positive_unate rise_transition @ 0.005 pF (ps) | 68.53 | 68.87 | 0.9951 | 125.70 | 126.20 | 0.9960 |
| A->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.79 | 203.27 | 0.9976 | 344.37 | 345.11 | 0.9979 |
| A->COUT positive_unate fall_transition @ 0.005 pF (ps) | 79.10 | 80.67 | 0.9805 | 164.61 | 167.73 | 0.9814 |
| A->COUT positive_unate fall_transition @ 0.02 pF (ps) | 140.43 | 142.03 | 0.9887 | 286.55 | 290.13 | 0.9877 |
| A->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 24.682 | 25.418 | 0.9710 | 20.558 | 21.144 | 0.9723 |
| A->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 49.355 | 50.128 | 0.9846 | 40.060 | 40.682 | 0.9847 |
| A->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 31.059 | 31.397 | 0.9892 | 26.452 | 27.199 | 0.9725 |
| A->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 7.073 | 7.438 | 0.9510 | 7.568 | 8.329 | 0.9086 |
| A->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 55.662 | 56.723 | 0.9813 | 47.010 | 48.257 | 0.9742 |
| A->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 56.339 | 57.448 | 0.9807 | 47.628 | 48.910 | 0.9738 |
| B->COUT positive_unate cell_rise @ 0.005 pF (ps) | 193.86 | 190.31 | 1.0186 | 381.64 | 373.86 | 1.0208 |
| B->COUT positive_unate cell_rise @ 0.02 pF (ps) | 297.43 | 294.06 | 1.0115 | 560.48 | 553.11 | 1.0133 |
| B->COUT positive_unate cell_fall @ 0.005 pF (ps) | 420.26 | 410.39 | 1.0240 | 983.52 | 956.57 | 1.0282 |
| B->COUT positive_unate cell_fall @ 0.02 pF (ps) | 506.43 | 497.15 | 1.0187 | 1157.21 | 1132.23 | 1.0221 |
| B->COUT positive_unate rise_transition @ 0.005 pF (ps) | 69.86 | 70.37 | 0.9927 | 128.92 | 129.77 | 0.9935 |
| B->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.79 | 203.28 | 0.9976 | 344.89 | 345.85 | 0.9972 |
| B->COUT positive_unate fall_transition @ 0.005 pF (ps) | 79.09 | 80.66 | 0.9805 | 170.26 | 172.63 | 0.9863 |
| B->COUT positive_unate fall_transition @ 0.02 pF (ps) | 146.27 | 147.75 | 0.9900 | 301.46 | 305.35 | 0.9873 |
| B->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.806 | 26.082 | 1.0278 | 22.236 | 21.559 | 1.0314 |
| B->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 51.472 | 50.764 | 1.0139 | 41.750 | 41.078 | 1.0164 |
| B->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 29.875 | 30.647 | 0.9748 | 25.949 | 26.491 | 0.9796 |
| B->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 5.877 | 6.656 | 0.8830 | 7.057 | 7.602 | 0.9283 |
| B->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 56.226 | 56.270 | 0.9992 | 47.783 | 47.616 | 1.0035 |
| B->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 56.932 | 57.000 | 0.9988 | 48.425 | 48.262 | 1.0034 |
| CIN->COUT positive_unate cell_rise @ 0.005 pF (ps) | 184.36 | 185.08 | 0.9961 | 358.56 | 360.81 | 0.9938 |
| CIN->COUT positive_unate cell_rise @ 0.02 pF (ps) | 288.39 | 289.39 | 0.9966 | 539.33 | 542.29 | 0.9945 |
| CIN->COUT positive_unate cell_fall @ 0.005 pF (ps) | 382.42 | 384.23 | 0.9953 | 888.44 | 895.85 | 0.9917 |
| CIN->COUT positive_unate cell_fall @ 0.02 pF (ps) | 468.34 | 470.53 | 0.9953 | 1062.17 | 1071.27 | 0.9915 |
| CIN->COUT positive_unate rise_transition @ 0.005 pF (ps) | 70.06 | 70.57 | 0.9927 | 129.66 | 130.64 | 0.9925 |
| CIN->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.73 | 203.27 | 0.9973 | 345.08 | 346.07 | 0.9972 |
| CIN->COUT positive_unate fall_transition @ 0.005 pF (ps) | 79.00 | 80.13 | 0.9858 | 172.01 | 174.60 | 0.9852 |
| CIN->COUT positive_unate fall_transition @ 0.02 pF (ps) | 147.72 | 149.33 | 0.9892 | 303.65 | 307.77 | 0.9866 |
| CIN->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 29.068 | 28.536 | 1.0187 | 23.993 | 23.444 | 1.0234 |
| CIN->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 53.740 | 53.231 | 1.0096 | 43.507 | 42.971 | 1.0125 |
| CIN->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 26.924 | 27.870 | 0.9661 | 23.305 | 24.181 | 0.9638 |
| CIN->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 2.939 | 3.899 | 0.7538 | 4.423 | 5.305 | 0.8337 |
| CIN->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 55.992 | 56.406 | 0.9927 | 47.298 | 47.625 | 0.9931 |
| CIN->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 56.679 | 57.130 | 0.9921 | 47.930 | 48.276 | 0.9928 |
| A->SUM positive_unate cell_rise @ 0.005 pF (ps) | 196.21 | 193.21 | 1.0155 | 410.64 | 404.11 | 1.0162 |
| A->SUM positive_unate cell_rise @ 0.02 pF (ps) | 300.62 | 297.61 | 1.0101 | 592.20 | 585.43 | 1.0116 |
| A->SUM positive_unate cell_fall @ 0.005 pF (ps) | 488.83 | 481.70 | 1.0148 | 1139.26 | 1129.61 | 1.0085 |
| A->SUM positive_unate cell_fall @ 0.02 pF (ps) | 575.99 | 567.60 | 1.0148 | 1315.84 | 1304.15 | 1.0090 |
| A->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.79 | 71.55 | 0.9894 | 131.56 | 132.64 | 0.9919 |
| A->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.72 | 204.80 | 0.9947 | 348.19 | 349.83 | 0.9953 |
| A->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.75 | 85.92 | 0.9864 | 177.87 | 180.06 | 0.9878 |
| A->SUM positive_unate fall_transition @ 0.02 pF (ps) | 144.60 | 145.19 | 0.9959 | 297.03 | 298.45 | 0.9952 |
| A->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.474 | 12.013 | 0.9551 | 9.553 | 10.066 | 0.9490 |
| A->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 36.153 | 36.719 | 0.9846 | 29.051 | 29.587 | 0.9819 |
| A->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 16.503 | 16.814 | 0.9815 | 13.897 | 14.472 | 0.9603 |
| A->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -7.434 | -7.210 | 1.0311 | -5.013 | -4.446 | 1.1275 |
| A->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 27.910 | 27.913 | 0.9999 | 23.450 | 23.524 | 0.9969 |
| A->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 28.534 | 28.602 | 0.9976 | 24.013 | 24.122 | 0.9955 |
| A->SUM negative_unate cell_rise @ 0.005 pF (ps) | 559.19 | 581.92 | 0.9609 | 1252.17 | 1325.11 | 0.9450 |
| A->SUM negative_unate cell_rise @ 0.02 pF (ps) | 662.39 | 685.03 | 0.9669 | 1430.75 | 1503.39 | 0.9517 |
| A->SUM negative_unate cell_fall @ 0.005 pF (ps) | 392.99 | 398.51 | 0.9862 | 905.64 | 922.09 | 0.9822 |
| A->SUM negative_unate cell_fall @ 0.02 pF (ps) | 463.82 | 468.55 | 0.9899 | 1047.13 | 1062.23 | 0.9858 |
| A->SUM negative_unate rise_transition @ 0.005 pF (ps) | 70.80 | 71.56 | 0.9895 | 131.37 | 132.48 | 0.9916 |
| A->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.43 | 203.40 | 0.9952 | 344.16 | 345.67 | 0.9956 |
| A->SUM negative_unate fall_transition @ 0.005 pF (ps) | 66.18 | 67.14 | 0.9858 | 145.81 | 147.30 | 0.9899 |
| A->SUM negative_unate fall_transition @ 0.02 pF (ps) | 128.40 | 128.46 | 0.9995 | 264.10 | 263.75 | 1.0013 |
| A->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 47.458 | 47.816 | 0.9925 | 39.317 | 40.072 | 0.9812 |
| A->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 72.047 | 72.429 | 0.9947 | 58.750 | 59.518 | 0.9871 |
| A->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 8.343 | 9.081 | 0.9187 | 7.734 | 8.286 | 0.9334 |
| A->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -15.574 | -14.814 | 1.0513 | -11.101 | -10.547 | 1.0525 |
| A->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 55.789 | 56.810 | 0.9820 | 47.051 | 48.280 | 0.9745 |
| A->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 56.473 | 57.529 | 0.9816 | 47.649 | 48.898 | 0.9745 |
| B->SUM positive_unate cell_rise @ 0.005 pF (ps) | 191.69 | 191.22 | 1.0025 | 393.06 | 392.33 | 1.0019 |
| B->SUM positive_unate cell_rise @ 0.02 pF (ps) | 296.21 | 295.74 | 1.0016 | 574.66 | 573.72 | 1.0016 |
| B->SUM positive_unate cell_fall @ 0.005 pF (ps) | 467.00 | 463.17 | 1.0083 | 1091.83 | 1087.83 | 1.0037 |
| B->SUM positive_unate cell_fall @ 0.02 pF (ps) | 554.15 | 549.05 | 1.0093 | 1268.37 | 1262.32 | 1.0048 |
| B->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.89 | 71.67 | 0.9892 | 131.63 | 132.72 | 0.9917 |
| B->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.98 | 205.08 | 0.9946 | 348.34 | 350.01 | 0.9952 |
| B->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.75 | 85.92 | 0.9863 | 177.87 | 180.06 | 0.9878 |
| B->SUM positive_unate fall_transition @ 0.02 pF (ps) | 144.60 | 145.19 | 0.9959 | 297.03 | 298.46 | 0.9952 |
| B->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 13.049 | 12.507 | 1.0434 | 10.636 | 10.137 | 1.0493 |
| B->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 37.710 | 37.200 | 1.0137 | 30.132 | 29.652 | 1.0162 |
| B->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 15.147 | 15.019 | 1.0085 | 13.096 | 12.999 | 1.0075 |
| B->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -8.909 | -9.008 | 0.9890 | -5.841 | -5.922 | 0.9864 |
| B->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 26.747 | 26.928 | 0.9933 | 22.570 | 22.758 | 0.9917 |
| B->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 27.378 | 27.624 | 0.9911 | 23.132 | 23.360 | 0.9902 |
| B->SUM negative_unate cell_rise @ 0.005 pF (ps) | 562.97 | 554.28 | 1.0157 | 1278.95 | 1254.11 | 1.0198 |
| B->SUM negative_unate cell_rise @ 0.02 pF (ps) | 666.17 | 657.40 | 1.0133 | 1457.53 | 1432.39 | 1.0176 |
| B->SUM negative_unate cell_fall @ 0.005 pF (ps) | 419.46 | 414.27 | 1.0125 | 965.80 | 954.48 | 1.0119 |
| B->SUM negative_unate cell_fall @ 0.02 pF (ps) | 491.42 | 485.42 | 1.0124 | 1108.93 | 1096.26 | 1.0116 |
| B->SUM negative_unate rise_transition @ 0.005 pF (ps) | 70.80 | 71.56 | 0.9893 | 131.27 | 132.41 | 0.9914 |
| B->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.53 | 203.56 | 0.9949 | 344.17 | 345.68 | 0.9956 |
| B->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.71 | 66.60 | 0.9867 | 143.93 | 145.19 | 0.9913 |
| B->SUM negative_unate fall_transition @ 0.02 pF (ps) | 127.18 | 127.25 | 0.9994 | 260.95 | 260.71 | 1.0010 |
| B->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 46.280 | 47.073 | 0.9832 | 38.821 | 39.371 | 0.9860 |
| B->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 70.873 | 71.688 | 0.9886 | 58.260 | 58.822 | 0.9904 |
| B->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 10.535 | 9.813 | 1.0735 | 9.412 | 8.738 | 1.0772 |
| B->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -13.370 | -14.068 | 0.9504 | -9.423 | -10.082 | 0.9346 |
| B->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 56.225 | 56.287 | 0.9989 | 47.752 | 47.595 | 1.0033 |
| B->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 56.865 | 56.973 | 0.9981 | 48.321 | 48.190 | 1.0027 |
| CIN->SUM positive_unate cell_rise @ 0.005 pF (ps) | 190.53 | 191.46 | 0.9951 | 386.90 | 389.47 | 0.9934 |
| CIN->SUM positive_unate cell_rise @ 0.02 pF (ps) | 294.89 | 295.82 | 0.9969 | 568.48 | 570.82 | 0.9959 |
| CIN->SUM positive_unate cell_fall @ 0.005 pF (ps) | 453.04 | 451.49 | 1.0034 | 1076.88 | 1077.89 | 0.9991 |
| CIN->SUM positive_unate cell_fall @ 0.02 pF (ps) | 540.20 | 537.40 | 1.0052 | 1253.51 | 1252.51 | 1.0008 |
| CIN->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.78 | 71.55 | 0.9892 | 131.57 | 132.65 | 0.9919 |
| CIN->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.72 | 204.81 | 0.9947 | 348.20 | 349.84 | 0.9953 |
| CIN->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.75 | 85.93 | 0.9863 | 177.88 | 180.07 | 0.9878 |
| CIN->SUM positive_unate fall_transition @ 0.02 pF (ps) | 144.59 | 145.19 | 0.9959 | 297.03 | 298.46 | 0.9952 |
| CIN->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 15.313 | 15.205 | 1.0072 | 12.703 | 12.530 | 1.0138 |
| CIN->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 39.975 | 39.900 | 1.0019 | 32.206 | 32.053 | 1.0048 |
| CIN->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 12.381 | 12.891 | 0.9604 | 10.892 | 11.410 | 0.9546 |
| CIN->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -11.671 | -11.131 | 1.0485 | -8.043 | -7.507 | 1.0713 |
| CIN->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 26.863 | 26.967 | 0.9961 | 22.916 | 23.068 | 0.9934 |
| CIN->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 27.526 | 27.698 | 0.9938 | 23.499 | 23.690 | 0.9920 |
| CIN->SUM negative_unate cell_rise @ 0.005 pF (ps) | 525.53 | 528.49 | 0.9944 | 1187.70 | 1197.26 | 0.9920 |
| CIN->SUM negative_unate cell_rise @ 0.02 pF (ps) | 627.68 | 630.65 | 0.9953 | 1362.73 | 1372.23 | 0.9931 |
| CIN->SUM negative_unate cell_fall @ 0.005 pF (ps) | 412.12 | 411.53 | 1.0014 | 943.15 | 943.33 | 0.9998 |
| CIN->SUM negative_unate cell_fall @ 0.02 pF (ps) | 484.07 | 482.67 | 1.0029 | 1086.25 | 1085.10 | 1.0011 |
| CIN->SUM negative_unate rise_transition @ 0.005 pF (ps) | 68.88 | 69.78 | 0.9872 | 126.43 | 127.91 | 0.9884 |
| CIN->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.59 | 203.62 | 0.9949 | 343.45 | 345.14 | 0.9951 |
| CIN->SUM negative_unate fall_transition @ 0.005 pF (ps) | 64.58 | 65.41 | 0.9873 | 133.78 | 135.25 | 0.9891 |
| CIN->SUM negative_unate fall_transition @ 0.02 pF (ps) | 119.56 | 120.07 | 0.9958 | 242.19 | 243.26 | 0.9956 |
| CIN->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 43.320 | 44.287 | 0.9782 | 36.168 | 37.052 | 0.9761 |
| CIN->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 67.906 | 68.895 | 0.9856 | 55.598 | 56.495 | 0.9841 |
| CIN->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 12.678 | 12.144 | 1.0440 | 11.094 | 10.546 | 1.0519 |
| CIN->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -11.277 | -11.787 | 0.9567 | -7.779 | -8.311 | 0.9359 |
| CIN->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 55.999 | 56.431 | 0.9923 | 47.262 | 47.598 | 0.9929 |
| CIN->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 56.629 | 57.108 | 0.9916 | 47.819 | 48.183 | 0.9924 |
| leakage A=0 B=0 CIN=0 (pW) | 32.362 | 32.363 | 1.0000 | 36.516 | 36.622 | 0.9971 |
| leakage A=0 B=0 CIN=1 (pW) | 37.773 | 37.773 | 1.0000 | 34.717 | 34.701 | 1.0005 |
| leakage A=0 B=1 CIN=0 (pW) | 35.609 | 35.610 | 1.0000 | 34.986 | 35.107 | 0.9965 |
| leakage A=0 B=1 CIN=1 (pW) | 40.041 | 40.040 | 1.0000 | 35.977 | 35.988 | 0.9997 |
| leakage A=1 B=0 CIN=0 (pW) | 35.236 | 35.236 | 1.0000 | 34.739 | 34.686 | 1.0015 |
| leakage A=1 B=0 CIN=1 (pW) | 35.610 | 35.609 | 1.0000 | 34.985 | 35.090 | 0.9970 |
| leakage A=1 B=1 CIN=0 (pW) | 33.090 | 33.089 | 1.0001 | 33.670 | 33.705 | 0.9990 |
| leakage A=1 B=1 CIN=1 (pW) | 43.252 | 43.253 | 1.0000 | 34.639 | 34.727 | 0.9975 |

Largest |ours / kit - 1|: tt: delays and transitions 4.9 %, cycle energy 1.9 %, input cap 5.7 %, leakage 0.0 %; ss: delays and transitions 6.9 %, cycle energy 2.6 %, input cap 8.9 %, leakage 0.3 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; every figure is re-measured by tests/test_report.py with its own deck.

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__fa_1.cdl): match.
