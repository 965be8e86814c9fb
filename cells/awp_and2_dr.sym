cell awp_and2_dr 2

port A_T input 0
port A_F input 0
port B_T input 0
port B_F input 0
port X_T output 0
port X_F output 0
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# true rail, X_T = A_T & B_T: evaluate stack, reset pfet over the pull-up dual, keeper, output
# inverter, reset chain
device ET_A special_nfet_01v8 D_T A_T NT1 VNB 0.72 0.15 scaled
device ET_AB special_nfet_01v8 NT1 B_T VGND VNB 1.08 0.15 scaled
device PT pfet_01v8 D_T R_T QT VPB 1.26 0.15 scaled
device U0AT_T pfet_01v8 QT A_T VPWR VPB 1.26 0.15 scaled
device U0BT_T pfet_01v8 QT B_T VPWR VPB 1.26 0.15 scaled
device KT pfet_01v8_hvt D_T X_T VPWR VPB 0.63 0.7 fixed
device ONT nfet_01v8 X_T D_T VGND VNB 1.2 0.15 scaled
device OPT pfet_01v8_hvt X_T D_T VPWR VPB 1.26 0.15 scaled
device C1NT nfet_01v8 C1_T X_T VGND VNB 0.42 0.55 fixed
device C1PT pfet_01v8 C1_T X_T VPWR VPB 0.84 0.15 fixed
device C2NT nfet_01v8 C2_T C1_T VGND VNB 0.84 0.15 fixed
device C2PT pfet_01v8 C2_T C1_T VPWR VPB 0.84 0.15 fixed
device C3NT nfet_01v8 R_T C2_T VGND VNB 0.84 0.15 fixed
device C3PT pfet_01v8 R_T C2_T VPWR VPB 1.68 0.15 fixed

# false rail, X_F = A_F & (B_T | B_F) | A_T & B_F: three stacks, and a pull-up dual of two series pairs
device EF_A special_nfet_01v8 D_F A_F NF1 VNB 0.72 0.15 scaled
device EF_AB special_nfet_01v8 NF1 B_T VGND VNB 1.08 0.15 scaled
device EF_B special_nfet_01v8 D_F A_F NF2 VNB 0.72 0.15 scaled
device EF_BB special_nfet_01v8 NF2 B_F VGND VNB 1.08 0.15 scaled
device EF_C special_nfet_01v8 D_F A_T NF3 VNB 0.72 0.15 scaled
device EF_CB special_nfet_01v8 NF3 B_F VGND VNB 1.08 0.15 scaled
device PF pfet_01v8 D_F R_F QF VPB 1.68 0.15 scaled
device U0AT_F pfet_01v8 QF A_T UF1 VPB 1.68 0.15 scaled
device U0BF_F pfet_01v8 QF B_F UF1 VPB 1.68 0.15 scaled
device U1AF_F pfet_01v8 UF1 A_F VPWR VPB 1.68 0.15 scaled
device U1BT_F pfet_01v8 UF1 B_T VF1B_T VPB 1.68 0.15 scaled
device U1BF_F pfet_01v8 VF1B_T B_F VPWR VPB 1.68 0.15 scaled
device KF pfet_01v8_hvt D_F X_F VPWR VPB 0.63 0.7 fixed
device ONF nfet_01v8 X_F D_F VGND VNB 1.2 0.15 scaled
device OPF pfet_01v8_hvt X_F D_F VPWR VPB 1.26 0.15 scaled
device C1NF nfet_01v8 C1_F X_F VGND VNB 0.42 0.55 fixed
device C1PF pfet_01v8 C1_F X_F VPWR VPB 0.84 0.15 fixed
device C2NF nfet_01v8 C2_F C1_F VGND VNB 0.84 0.15 fixed
device C2PF pfet_01v8 C2_F C1_F VPWR VPB 0.84 0.15 fixed
device C3NF nfet_01v8 R_F C2_F VGND VNB 0.84 0.15 fixed
device C3PF pfet_01v8 R_F C2_F VPWR VPB 1.68 0.15 fixed

