* A made-up cell SPICE file for the gates_to_spice tests: its port orders are not alphabetical.
.subckt cellb_1 B VGND VNB A VPB VPWR
+ Y
M1 Y A VGND VNB nmos w=1 l=1
.ends
.subckt inv_1 A VGND VNB VPB VPWR Y
M1 Y A VGND VNB nmos w=1 l=1
.ends
