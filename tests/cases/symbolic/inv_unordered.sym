cell inv 4

port A input 0
port Y output -1
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device MN nfet_01v8 Y A VGND VNB 0.64 0.15 scaled
device MP pfet_01v8_hvt Y A VPWR VPB 0.96 0.15 scaled

track A poly 0
track A li1 0
