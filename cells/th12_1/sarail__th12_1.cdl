* sarail__th12_1 schematic, written by python -m sarail.topology from cells/th12_1/topology.toml
.SUBCKT sarail__th12_1 A B VGND VNB VPB VPWR Z
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMN_A X_Z A VGND VNB nfet_01v8 w=0.47 l=0.15 m=1
MMN_B X_Z B VGND VNB nfet_01v8 w=0.47 l=0.15 m=1
MMP_A p_nor A VPWR VPB pfet_01v8_hvt w=0.44 l=0.15 m=1
MMP_B X_Z B p_nor VPB pfet_01v8_hvt w=0.44 l=0.15 m=1
MMN_OUT Z X_Z VGND VNB nfet_01v8 w=0.65 l=0.15 m=1
MMP_OUT Z X_Z VPWR VPB pfet_01v8_hvt w=0.97 l=0.15 m=1
.ENDS
