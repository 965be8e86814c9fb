cell long_p 1

port A input 0
port B input -1
port Y output 1
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# MA folds to an even count in both templates (4 x 0.80 and 2 x 1.60), so MB starts a new island
device MN nfet_01v8 Y A VGND VNB 0.42 0.15 fixed
device MA pfet_01v8_hvt x A VPWR VPB 3.2 0.15 fixed
device MB pfet_01v8_hvt Y B x VPB 0.42 0.15 fixed

row n VGND MN Y
row p VPWR MA x MB Y

track A poly 0
track A li1 0
track B poly -1
track B li1 -1
