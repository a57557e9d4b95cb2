* sarail__th22_1 schematic, written by python -m sarail.topology from tests/cases/topology/th22_first/topology.toml
.SUBCKT sarail__th22_1 A B VGND VNB VPB VPWR Z
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMN_SET_A n_set A VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_SET_B X_Z B n_set VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_HOLD1_Z X_Z Z n_hold VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_HOLD1_A n_hold A VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMN_HOLD1_B n_hold B VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1
MMP_RELEASE_A p_release A VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_RELEASE_B X_Z B p_release VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_Z X_Z Z p_hold VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_A p_hold A VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMP_HOLD0_B p_hold B VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=1
MMN_OUT Z X_Z VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=2
MMP_OUT Z X_Z VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=2
.ENDS
