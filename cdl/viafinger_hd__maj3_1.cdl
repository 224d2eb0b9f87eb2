* viafinger_hd__maj3_1 -- hand-written CDL (W and L in um; the kit's models scale by 1u)
* Majority, X = maj(A,B,C): the carry stage of the mirror adder (A-B series from xbar,
* C from xbar to x2, A|B from x2) giving xbar = !maj(A,B,C), and an output inverter.
* The p network mirrors the n network (VPWR for VGND). Series orders are as laid out.
* Widths from the sizing sweep (reports/data/viafinger_hd__maj3_1_sweep.md): stage nfets 0.36
* (special_nfet_01v8, the kit's name below 0.42 inside areaid.sc), stage pfets 0.42, the output
* inverter the kit maj3_1's (n 0.65, p 1.00).
.SUBCKT viafinger_hd__maj3_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I X:O VGND:P VNB:P VPB:P VPWR:P
* majority stage: xbar = !(A&B | C&(A|B))
XMN1 xbar B x1n VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN2 x1n A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN3 xbar C x2n VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN4 x2n A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN5 x2n B VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMP1 xbar B x1p VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP2 x1p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP3 xbar C x2p VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP4 x2p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP5 x2p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverter
XMN6 X xbar VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP6 X xbar VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS viafinger_hd__maj3_1
