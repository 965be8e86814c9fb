cell pinv 2

port A input 0
port Y output -1
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device MN1 nfet_01v8 Y A VGND VNB 0.64 0.15 scaled
device MP1 pfet_01v8_hvt Y A VPWR VPB 0.96 0.15 scaled
device MN2 nfet_01v8 VGND A Y VNB 0.64 0.15 scaled
device MP2 pfet_01v8_hvt VPWR A Y VPB 0.96 0.15 scaled

track A poly 0
track A li1 0
