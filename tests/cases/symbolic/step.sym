cell step 1

port A input 0
port B input 0
port Y output 2
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# MB's finger is wider than MA's, and the two share the contact of m
device MA nfet_01v8 m A VGND VNB 0.42 0.15 fixed
device MB nfet_01v8 Y B m VNB 0.64 0.15 fixed
device MP pfet_01v8_hvt Y A VPWR VPB 0.84 0.15 fixed
device MQ pfet_01v8_hvt Y B VPWR VPB 0.84 0.15 fixed
order n MA MB
