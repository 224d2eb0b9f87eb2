* a NAND2 for the order search (a test input)
.SUBCKT t_nand2 A B Y VGND VNB VPB VPWR
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS t_nand2
