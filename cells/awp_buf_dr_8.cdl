* dual-rail buffer, drive 8: X_T = A_T, X_F = A_F

.subckt elbow8__awp_buf_dr_8 A_T A_F X_T X_F VPWR VGND VPB VNB
XET_A0 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A1 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A2 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A3 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A4 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A5 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPT D_T R_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKT D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XONT X_T D_T VGND VNB sky130_fd_pr__nfet_01v8 w=5.12 l=0.15
XOPT X_T D_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=7.68 l=0.15
XC1NT C1_T X_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1PT C1_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2NT C2_T C1_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2PT C2_T C1_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3NT R_T C2_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3PT R_T C2_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEF_A0 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A1 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A2 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A3 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A4 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A5 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPF D_F R_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKF D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XONF X_F D_F VGND VNB sky130_fd_pr__nfet_01v8 w=5.12 l=0.15
XOPF X_F D_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=7.68 l=0.15
XC1NF C1_F X_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1PF C1_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2NF C2_F C1_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2PF C2_F C1_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3NF R_F C2_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3PF R_F C2_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

.subckt elbow16__awp_buf_dr_8 A_T A_F X_T X_F VPWR VGND VPB VNB
XET_A0 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A1 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A2 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A3 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A4 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A5 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPT D_T R_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKT D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XONT X_T D_T VGND VNB sky130_fd_pr__nfet_01v8 w=5.12 l=0.15
XOPT X_T D_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=7.68 l=0.15
XC1NT C1_T X_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1PT C1_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2NT C2_T C1_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2PT C2_T C1_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3NT R_T C2_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3PT R_T C2_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEF_A0 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A1 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A2 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A3 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A4 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A5 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPF D_F R_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKF D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XONF X_F D_F VGND VNB sky130_fd_pr__nfet_01v8 w=5.12 l=0.15
XOPF X_F D_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=7.68 l=0.15
XC1NF C1_F X_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1PF C1_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2NF C2_F C1_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2PF C2_F C1_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3NF R_F C2_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3PF R_F C2_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
