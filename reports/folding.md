# Folding and drain capacitance

One total W = 3 um, L = 0.15 um, drawn by the FET PCell wired as one device (`primitives.fet_testcell`: even columns S, odd columns D) as nf = 1..6 fingers; `python -m viafinger folding` (`viafinger/char/folding.py`) writes this page and `folding.svg`. Corner tt_025C_1v80: Magic C-only extraction (`ngspice()`), the small tt model library. AD / PD: Magic's ad/pd summed over every device terminal on net D (PD is the full perimeter, gate edge included); KLayout: diff minus poly, the regions connected through licon/li1/mcon/met1 to the met1 label D. Magic C on D: the C cards on D (wiring; the junctions are in the model through AD/PD).

ngspice C step: C = Q / dV, Q the charge the drain source delivers over a 0.1 ns ramp and 1.8 ns of settling (static current taken off). nfet: G = S = B = 0 V, D 0 -> 1.8 V. pfet: G = S = B = 1.8 V (its off state: with G and S at 0 V and D at 1.8 V it would conduct), D 1.8 -> 0 V. The p substrate is at 0 V. Second method: `.ac`, C = -Im(I) / (2 pi f) at 19 drain biases 0..1.8 V, trapezoid mean (the junction C is nonlinear).

## nfet: sky130_fd_pr__nfet_01v8

| nf | W/finger (um) | drain columns | AD (um^2) | PD (um) | KLayout AD / PD | Magic C on D (fF) | ngspice C step (fF) | ngspice C second method (fF) | C / C(nf=1) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 3.00 | 1 (1 end) | 0.7800 | 6.520 | 0.7800 / 6.520 | 0.532 | 2.607 | 2.609 | 1.000 |
| 2 | 1.50 | 1 (1 inner) | 0.4050 | 3.540 | 0.4050 / 3.540 | 0.467 | 2.068 | 2.069 | 0.793 |
| 3 | 1.00 | 2 (1 inner, 1 end) | 0.5300 | 5.060 | 0.5300 / 5.060 | 0.618 | 2.396 | 2.397 | 0.919 |
| 4 | 0.75 | 2 (2 inner) | 0.4050 | 4.080 | 0.4050 / 4.080 | 0.605 | 2.226 | 2.227 | 0.854 |
| 5 | 0.60 | 3 (2 inner, 1 end) | 0.4800 | 5.200 | 0.4800 / 5.200 | 0.652 | 2.386 | 2.387 | 0.915 |
| 6 | 0.50 | 3 (3 inner) | 0.4050 | 4.620 | 0.4050 / 4.620 | 0.703 | 2.344 | 2.344 | 0.899 |

## pfet: sky130_fd_pr__pfet_01v8_hvt

| nf | W/finger (um) | drain columns | AD (um^2) | PD (um) | KLayout AD / PD | Magic C on D (fF) | ngspice C step (fF) | ngspice C second method (fF) | C / C(nf=1) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 3.00 | 1 (1 end) | 0.7800 | 6.520 | 0.7800 / 6.520 | 0.539 | 2.035 | 2.036 | 1.000 |
| 2 | 1.50 | 1 (1 inner) | 0.4050 | 3.540 | 0.4050 / 3.540 | 0.474 | 1.524 | 1.524 | 0.749 |
| 3 | 1.00 | 2 (1 inner, 1 end) | 0.5300 | 5.060 | 0.5300 / 5.060 | 0.625 | 1.865 | 1.866 | 0.917 |
| 4 | 0.75 | 2 (2 inner) | 0.4050 | 4.080 | 0.4050 / 4.080 | 0.612 | 1.704 | 1.705 | 0.838 |
| 5 | 0.60 | 3 (2 inner, 1 end) | 0.4800 | 5.200 | 0.4800 / 5.200 | 0.656 | 1.878 | 1.879 | 0.923 |
| 6 | 0.50 | 3 (3 inner) | 0.4050 | 4.620 | 0.4050 / 4.620 | 0.708 | 1.843 | 1.844 | 0.906 |

## The even-folding claim (REPORTED, not a pass mark)

The lecture (seeds 003, l. 191-193) says folding a wide transistor gives half the drain/source capacitance at the same W, an even number of fingers being better; the textbook (seeds 000, 2.3.3 l. 565-613, 2.4.1 l. 1301-1340) splits the drain's capacitance into gate overlap, bottom-wall and side-wall junction parts. Measured (C: ngspice step):

| kind | AD(2)/AD(1) | C(2)/C(1) | C(2)/C(3) | C(4)/C(3) | C(4)/C(5) | C(6)/C(5) |
|---|---|---|---|---|---|---|
| nfet | 0.519 | 0.793 | 0.863 | 0.929 | 0.933 | 0.982 |
| pfet | 0.519 | 0.749 | 0.817 | 0.914 | 0.907 | 0.981 |

The drain area halves (AD(2)/AD(1) = 0.519: one inner column between two gates instead of one end column), the capacitance does not: C(2)/C(1) = 0.793 (nfet), 0.749 (pfet); without Magic's wiring C on D, 0.771 and 0.702. What folding does not shrink: the junction's side wall along the gate (the drain's gate edges add up to W for every nf), the gate overlap (per W), and the wiring. Every even nf has a smaller drain C than both odd neighbours (all its drain columns inner).

![drain capacitance against nf](folding.svg)
<!-- inputs 8a01c6e5c5cdb622 -->
