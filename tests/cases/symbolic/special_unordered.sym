cell stack 2

port A input 0
port B input 1
port Y output -1
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device MA special_nfet_01v8 x A VGND VNB 0.72 0.15 scaled
device MB nfet_01v8 Y B x VNB 0.42 0.15 fixed
device MP pfet_01v8_hvt Y A VPWR VPB 0.84 0.15 fixed
