* ports of elbow8__inv_4 in the order that extraction gives them
.subckt elbow8__inv_4 A Y VPWR VGND VPB VNB
.ends
