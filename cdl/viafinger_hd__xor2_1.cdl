* viafinger_hd__xor2_1 -- hand-written CDL (W and L in um; the kit's models scale by 1u)
* X = A^B as a NOR2 and an AOI21: nor = !(A|B); X = !(A&B | nor) (the kit xor2_1's circuit).
* Series orders are as laid out: NOR p VPWR-A-x1p-B-nor; AOI n X-B-y1n-A-VGND; AOI p
* (A | B) from VPWR to y1p, then the nor-gated pfet to X.
* Widths from the sizing sweep (reports/data/viafinger_hd__xor2_1_sweep.md): the kit's n 0.65 and
* p 1.00, but the NOR2 pfets 0.98: pfet_01v8_hvt at W 0.98 is in the model's 0.94-1.00 um bin,
* where at L 0.15 the drive barely grows towards 1.00 while the off-current keeps growing (the
* sweep's rows kit sizing and nor p 0.99 / 0.98 / 0.97).
.SUBCKT viafinger_hd__xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I X:O VGND:P VNB:P VPB:P VPWR:P
* NOR2: nor = !(A|B)
XMN1 nor A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMN2 nor B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP1 x1p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.98 L=0.15
XMP2 nor B x1p VPB sky130_fd_pr__pfet_01v8_hvt W=0.98 L=0.15
* AOI21: X = !(A&B | nor)
XMN3 X nor VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMN4 X B y1n VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMN5 y1n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP3 y1p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMP4 y1p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMP5 X nor y1p VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS viafinger_hd__xor2_1
