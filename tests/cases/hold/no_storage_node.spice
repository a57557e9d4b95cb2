* sarail__th22_1 whose storage node is not named x_z
.subckt sarail__th22_1 A B VGND VNB VPB VPWR Z
C0 a_16_44# VGND 1e-15
.ends sarail__th22_1
