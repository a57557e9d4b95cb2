* sarail__th44_1 schematic, written by python -m sarail.topology from cells/th44_1/topology.toml
.SUBCKT sarail__th44_1 A B C D VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMN_SET_A n_set1 A VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_SET_B n_set2 B n_set1 VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_SET_C n_set3 C n_set2 VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_SET_D X_Z D n_set3 VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_HOLD1_Z X_Z Z n_hold VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_HOLD1_A n_hold A VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_HOLD1_B n_hold B VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_HOLD1_C n_hold C VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_HOLD1_D n_hold D VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMP_RELEASE_A p_release1 A VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_RELEASE_B p_release2 B p_release1 VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_RELEASE_C p_release3 C p_release2 VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_RELEASE_D X_Z D p_release3 VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_Z X_Z Z p_hold VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_A p_hold A VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_B p_hold B VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_C p_hold C VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_D p_hold D VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMN_OUT Z X_Z VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=2
MMP_OUT Z X_Z VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=2
.ENDS
