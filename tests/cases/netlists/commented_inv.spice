* commented_inv, the devices of inv_1 with inline comments
.subckt commented_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 $ pull-down
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 ; pull-up
* sizes on a continuation line
+ as=0.26 ps=2.52 w=1 l=0.15 $ as drawn
+ $ nothing more
Cw0 A VGND 4.768e-17 ; input to ground
Cw1 A Y 4.76e-17
.ends commented_inv
