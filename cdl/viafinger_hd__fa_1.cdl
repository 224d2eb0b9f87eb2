* viafinger_hd__fa_1 -- hand-written CDL (W and L in um; the kit's models scale by 1u)
* Full adder, the 28-transistor mirror adder: COUT = maj(A,B,CIN), SUM = A^B^CIN.
* Carry stage -> carry-bar (cobar); sum stage (uses cobar) -> sum-bar (sumbar); two inverters.
* The p network mirrors the n network (VPWR for VGND). Series orders are as laid out.
* Widths from the sizing sweep (reports/data/viafinger_hd__fa_1_sweep.md, on the drawing of issue 24):
* carry-stage n 0.42, sum-stage n 0.36 (special_nfet_01v8, the kit's name below 0.42 inside
* areaid.sc), carry-stage p 0.55, sum-stage p 0.42.
.SUBCKT viafinger_hd__fa_1 A B CIN COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I CIN:I COUT:O SUM:O VGND:P VNB:P VPB:P VPWR:P
* carry stage: cobar = !(A&B | CIN&(A|B))
XMN1 cobar B x1n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN2 x1n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN3 cobar CIN x2n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4 x2n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN5 x2n B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 cobar B x1p VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
XMP2 x1p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
XMP3 cobar CIN x2p VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
XMP4 x2p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
XMP5 x2p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
* sum stage: sumbar = !(A&B&CIN | cobar&(A|B|CIN)); the 3-stack from sumbar CIN-B-A (the order
* chosen for access: viafinger/cells/fa.py, rule (g) of viafinger/generator.py)
XMN6 sumbar cobar y1n VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN7 y1n A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN8 y1n B VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN9 y1n CIN VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN10 sumbar CIN y2n VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN11 y2n B y3n VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN12 y3n A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMP6 sumbar cobar y1p VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP7 y1p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP8 y1p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP9 y1p CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP10 sumbar CIN y2p VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP11 y2p B y3p VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP12 y3p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverters
XMN13 COUT cobar VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP13 COUT cobar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMN14 SUM sumbar VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP14 SUM sumbar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS viafinger_hd__fa_1
