* viafinger_hd__ha_1 -- hand-written CDL (W and L in um; the kit's models scale by 1u)
* Half adder: COUT = A&B, SUM = A^B.  The kit ha_1's gates: NAND2 (majb = !(A&B)),
* OAI21 (sumb = !((A|B)&majb) = XNOR), two output inverters.  The OAI21's n network has
* its parallel A|B pair at sumb and majb at VGND (the kit: majb at sumb), so that the n row
* needs one diffusion break, not two (9 sites).  Series orders are as laid out.
* Widths from the sizing sweep (reports/data/viafinger_hd__ha_1_sweep.md): NAND2 nfets 0.36
* (special_nfet_01v8, the kit's name below 0.42 inside areaid.sc), OAI21 nfets 0.42, stage
* pfets 0.55, the output inverters the kit's (0.65 / 1.00).
.SUBCKT viafinger_hd__ha_1 A B COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I COUT:O SUM:O VGND:P VNB:P VPB:P VPWR:P
* NAND2: majb = !(A&B)
XMN1 majb B s VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMN2 s A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15
XMP1 majb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
XMP2 majb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
* OAI21: sumb = !((A|B)&majb)
XMN3 sumb A t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4 sumb B t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN5 t majb VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 sumb majb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
XMP4 sumb A u VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
XMP5 u B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
* output inverters
XMN6 COUT majb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP6 COUT majb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XMN7 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP7 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS viafinger_hd__ha_1
