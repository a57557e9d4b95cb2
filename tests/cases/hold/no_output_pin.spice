* sarail__th22_1 without its output pin
.subckt sarail__th22_1 A B VGND VNB VPB VPWR
.ends sarail__th22_1
