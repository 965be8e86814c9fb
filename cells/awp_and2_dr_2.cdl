* dual-rail AND, drive 2: X_T = A_T & B_T, X_F = A_F & (B_T | B_F) | A_T & B_F

.subckt elbow8__awp_and2_dr_2 A_T A_F B_T B_F X_T X_F VPWR VGND VPB VNB
XET_A0 D_T A_T NT1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A1 D_T A_T NT1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A2 D_T A_T NT1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_B0 NT1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_B1 NT1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_B2 NT1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPT D_T R_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XKT D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XONT X_T D_T VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XOPT X_T D_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.92 l=0.15
XC1NT C1_T X_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1PT C1_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2NT C2_T C1_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2PT C2_T C1_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3NT R_T C2_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3PT R_T C2_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEF_A0 D_F A_F NF1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A1 D_F A_F NF1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A2 D_F A_F NF1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_B0 NF1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_B1 NF1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_B2 NF1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_C0 NF1 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_C1 NF1 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_C2 NF1 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_D0 D_F A_T NF2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_D1 D_F A_T NF2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_D2 D_F A_T NF2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_E0 NF2 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_E1 NF2 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_E2 NF2 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPF D_F R_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XKF D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XONF X_F D_F VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XOPF X_F D_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.92 l=0.15
XC1NF C1_F X_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1PF C1_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2NF C2_F C1_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2PF C2_F C1_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3NF R_F C2_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3PF R_F C2_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

.subckt elbow16__awp_and2_dr_2 A_T A_F B_T B_F X_T X_F VPWR VGND VPB VNB
XET_A0 D_T A_T NT1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A1 D_T A_T NT1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_A2 D_T A_T NT1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_B0 NT1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_B1 NT1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XET_B2 NT1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPT D_T R_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XKT D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XONT X_T D_T VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XOPT X_T D_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.92 l=0.15
XC1NT C1_T X_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1PT C1_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2NT C2_T C1_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2PT C2_T C1_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3NT R_T C2_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3PT R_T C2_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEF_A0 D_F A_F NF1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A1 D_F A_F NF1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A2 D_F A_F NF1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_B0 NF1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_B1 NF1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_B2 NF1 B_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_C0 NF1 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_C1 NF1 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_C2 NF1 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_D0 D_F A_T NF2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_D1 D_F A_T NF2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_D2 D_F A_T NF2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_E0 NF2 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_E1 NF2 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_E2 NF2 B_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPF D_F R_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XKF D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XONF X_F D_F VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XOPF X_F D_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.92 l=0.15
XC1NF C1_F X_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1PF C1_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2NF C2_F C1_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2PF C2_F C1_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3NF R_F C2_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3PF R_F C2_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
