* sarail__thand0_1 schematic, written by python -m sarail.topology from cells/thand0_1/topology.toml
.SUBCKT sarail__thand0_1 A B C D VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMN_AC_B X_Z B n_ac VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_AC_Z X_Z Z n_ac VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_AC_A n_ac A VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_AC_C n_ac C VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_BD_B X_Z B n_bd VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_BD_D X_Z D n_bd VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_BD_A n_bd A VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_BD_Z n_bd Z VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MMP_AC_Z X_Z Z p_zb VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_AC_B p_zb B p_middle VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_AC_C X_Z C p_ca VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_AC_A p_ca A p_middle VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_BD_A p_middle A p_az VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_BD_Z p_az Z VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_BD_B p_middle B p_bd VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_BD_D p_bd D VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMN_OUT Z X_Z VGND VNB nfet_01v8 w=0.65 l=0.15 m=1
MMP_OUT Z X_Z VPWR VPB pfet_01v8_hvt w=0.97 l=0.15 m=1
.ENDS
