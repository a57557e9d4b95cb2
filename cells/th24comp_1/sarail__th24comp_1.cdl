* sarail__th24comp_1 schematic, written by python -m sarail.topology from cells/th24comp_1/topology.toml
.SUBCKT sarail__th24comp_1 A B C D VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMN_SET_A X_Z A n_set VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_SET_B X_Z B n_set VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_SET_C n_set C VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_SET_D n_set D VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_HOLD1_Z_CD X_Z Z n_set VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_HOLD1_A X_Z A n_hold VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_HOLD1_B X_Z B n_hold VNB nfet_01v8 w=0.42 l=0.15 m=1
MMN_HOLD1_Z_AB n_hold Z VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MMP_RELEASE_A p_release1 A VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_RELEASE_B p_release2 B p_release1 VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_RELEASE_C p_release3 C p_release2 VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_RELEASE_D X_Z D p_release3 VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_Z_CD p_release2 Z VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_Z_AB X_Z Z p_hold1 VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_B p_hold1 B p_hold2 VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_A p_hold2 A VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMN_OUT Z X_Z VGND VNB nfet_01v8 w=0.65 l=0.15 m=1
MMP_OUT Z X_Z VPWR VPB pfet_01v8_hvt w=0.97 l=0.15 m=1
.ENDS
