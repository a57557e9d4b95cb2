* sarail__th22_2 schematic, written by python -m sarail.topology from cells/th22_2/topology.toml
.SUBCKT sarail__th22_2 A B VGND VNB VPB VPWR Z
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMN_SET_A n_set A VGND VNB nfet_01v8 w=0.5 l=0.15 m=1
MMN_SET_B X_Z B n_set VNB nfet_01v8 w=0.5 l=0.15 m=1
MMN_HOLD1_ZA X_Z Z n_hold_a VNB nfet_01v8 w=0.5 l=0.15 m=1
MMN_HOLD1_A n_hold_a A VGND VNB nfet_01v8 w=0.5 l=0.15 m=1
MMN_HOLD1_ZB X_Z Z n_hold_b VNB nfet_01v8 w=0.5 l=0.15 m=1
MMN_HOLD1_B n_hold_b B VGND VNB nfet_01v8 w=0.5 l=0.15 m=1
MMP_RELEASE_A p_release A VPWR VPB pfet_01v8_hvt w=0.5 l=0.15 m=1
MMP_RELEASE_B X_Z B p_release VPB pfet_01v8_hvt w=0.5 l=0.15 m=1
MMP_HOLD0_ZA X_Z Z p_hold_a VPB pfet_01v8_hvt w=0.5 l=0.15 m=1
MMP_HOLD0_A p_hold_a A VPWR VPB pfet_01v8_hvt w=0.5 l=0.15 m=1
MMP_HOLD0_ZB X_Z Z p_hold_b VPB pfet_01v8_hvt w=0.5 l=0.15 m=1
MMP_HOLD0_B p_hold_b B VPWR VPB pfet_01v8_hvt w=0.5 l=0.15 m=1
MMN_OUT Z X_Z VGND VNB nfet_01v8 w=0.65 l=0.15 m=2
MMP_OUT Z X_Z VPWR VPB pfet_01v8_hvt w=0.97 l=0.15 m=2
.ENDS
