* scale_suffixes, an inverter whose wiring capacitances use every ngspice scale suffix
.subckt suffix_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 A VGND 47.68a
Cw1 A VNB 0.0052mil
Cw2 A VPB 2.1e-6MIL
Cw3 A VPWR 45.71A
Cw4 A Y 0.0476f
Cw5 VGND VNB 0.24421F
Cw6 VGND VPB 1.319e-5p
Cw7 VGND VPWR 3.401e-8n
Cw8 VGND Y 9.986e-11u
Cw9 VNB VPB 3.3898e-13m
Cw10 VNB VPWR 2.0582e-19k
Cw11 VNB Y 9.61e-23meg
Cw12 VPB VPWR 6.649e-23Meg
Cw13 VPB Y 1.774e-26g
Cw14 VPWR Y 1.2759e-28T
Cw15 A VGND .5e-16
Cw16 A VNB +3E-17
.ends suffix_inv
