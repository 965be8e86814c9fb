* well tap: the n-tap is tied to VPWR and the p-tap to VGND inside the cell, so it has no devices

.subckt elbow8__tap VPWR VGND
.ends

.subckt elbow16__tap VPWR VGND
.ends
