* ports of elbow8__tap in the order that extraction gives them
.subckt elbow8__tap VPWR VGND
.ends
