* no_transistor, a subckt that holds only capacitors
.subckt capacitors_only A VGND VNB VPB VPWR Y
Cw0 A VGND 4.768e-17
Cw1 A Y 4.76e-17
.ends capacitors_only
