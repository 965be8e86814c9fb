cell long_n 1

port A input 0
port B input 1
port Y output -1
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# MA folds to an even count in both templates (4 x 0.60 and 2 x 1.20), so MB starts a new island
device MA nfet_01v8 x A VGND VNB 2.4 0.15 fixed
device MB nfet_01v8 Y B x VNB 0.42 0.15 fixed
device MP pfet_01v8_hvt Y A VPWR VPB 0.84 0.15 fixed

row n VGND MA x MB Y
row p VPWR MP Y

track A poly 0
track A li1 0
track B poly 1
track B li1 1
