cell lone 1

port A input 0
port Y output 2
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# A's special fingers have no p gate of their net above them, so one of them rises to the pad row
device MA special_nfet_01v8 Y A VGND VNB 1.44 0.15 fixed
device MP pfet_01v8_hvt Y Y VPWR VPB 0.84 0.15 fixed
