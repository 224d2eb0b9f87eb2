* A NOR2 with one p stack (A at VPWR, B at Y): not symmetric in A and B.
.SUBCKT tnor2 A B VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP1 x1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15
XMP2 Y B x1 VPB sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15
.ENDS tnor2
