cell awp_buf_dr 8

port A_T input 0
port A_F input 0
port X_T output 0
port X_F output 0
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# true rail: evaluate, reset pfet over the pull-up, keeper, output inverter, reset chain
device ET_A special_nfet_01v8 D_T A_T VGND VNB 1.44 0.15 fixed
device PT pfet_01v8 D_T R_T QT VPB 7.56 0.15 fixed
device U0AT_T pfet_01v8 QT A_T VPWR VPB 7.56 0.15 fixed
device KT pfet_01v8_hvt D_T X_T VPWR VPB 0.63 0.7 fixed
device ONT nfet_01v8 X_T D_T VGND VNB 5.12 0.15 fixed
device OPT pfet_01v8_hvt X_T D_T VPWR VPB 7.68 0.15 fixed
device C1NT nfet_01v8 C1_T X_T VGND VNB 0.42 0.55 fixed
device C1PT pfet_01v8 C1_T X_T VPWR VPB 0.84 0.15 fixed
device C2NT nfet_01v8 C2_T C1_T VGND VNB 0.84 0.15 fixed
device C2PT pfet_01v8 C2_T C1_T VPWR VPB 0.84 0.15 fixed
device C3NT nfet_01v8 R_T C2_T VGND VNB 0.84 0.15 fixed
device C3PT pfet_01v8 R_T C2_T VPWR VPB 1.68 0.15 fixed

# false rail
device EF_A special_nfet_01v8 D_F A_F VGND VNB 1.44 0.15 fixed
device PF pfet_01v8 D_F R_F QF VPB 7.56 0.15 fixed
device U0AF_F pfet_01v8 QF A_F VPWR VPB 7.56 0.15 fixed
device KF pfet_01v8_hvt D_F X_F VPWR VPB 0.63 0.7 fixed
device ONF nfet_01v8 X_F D_F VGND VNB 5.12 0.15 fixed
device OPF pfet_01v8_hvt X_F D_F VPWR VPB 7.68 0.15 fixed
device C1NF nfet_01v8 C1_F X_F VGND VNB 0.42 0.55 fixed
device C1PF pfet_01v8 C1_F X_F VPWR VPB 0.84 0.15 fixed
device C2NF nfet_01v8 C2_F C1_F VGND VNB 0.84 0.15 fixed
device C2PF pfet_01v8 C2_F C1_F VPWR VPB 0.84 0.15 fixed
device C3NF nfet_01v8 R_F C2_F VGND VNB 0.84 0.15 fixed
device C3PF pfet_01v8 R_F C2_F VPWR VPB 1.68 0.15 fixed

# each rail in turn: the stack under its pull-up and precharge, the keeper and output inverter, and
# the reset chain, with each n gate under the p gate of its net
order n ET_A ONT C1NT C3NT C2NT EF_A ONF C1NF C3NF C2NF
order p U0AT_T PT KT OPT C1PT C3PT C2PT U0AF_F PF KF OPF C1PF C3PF C2PF
