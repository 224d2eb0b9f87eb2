* viafinger_hd__inv_1 -- hand-written CDL (W and L in um; the kit's models scale by 1u)
* Y = !A.  nfet W 0.65, pfet (hvt) W 1.00, L 0.15: the kit inv_1 sizing, so that
* the comparison with sky130_fd_sc_hd__inv_1 is at equal drive.
.SUBCKT viafinger_hd__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I Y:O VGND:P VNB:P VPB:P VPWR:P
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS viafinger_hd__inv_1
