* Failing case for the functional check: a hand-written BUFFER (two inverters) under the
* inverter's name, ports in another order than Magic's. tests/test_function.py uses it in
* place of build/ext/<corner>/viafinger_hd__inv_1.spice and asserts the check fails.
.subckt viafinger_hd__inv_1 Y A VPB VNB VPWR VGND
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 n1 VGND 0.1f
C1 Y VGND 0.1f
.ends
