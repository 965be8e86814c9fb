* inverter, drive 4, in both templates

.subckt elbow8__inv_4 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMN3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96u l=0.15u
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.96u l=0.15u
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96u l=0.15u
XMP3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.96u l=0.15u
.ends

.subckt elbow16__inv_4 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.28u l=0.15u
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1.28u l=0.15u
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.92u l=0.15u
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.92u l=0.15u
.ends
