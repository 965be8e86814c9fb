* inverter, drive 4, in both templates

.subckt elbow8__inv_4 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMP3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ends

.subckt elbow16__inv_4 A Y VPWR VGND VPB VNB
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.92 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.92 l=0.15
.ends
