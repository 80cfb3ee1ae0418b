* unit_letters, an inverter with a unit word after a capacitance
.subckt unit_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 A VGND 47.68fF
Cw1 A Y 4.76e-17
.ends unit_inv
