cell run 1

port A input 0
port B input 0
port Y output 2
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# A's fingers are special and form a run under the p gate of their net; B's are not
device MA special_nfet_01v8 Y A VGND VNB 2.16 0.15 fixed
device MB nfet_01v8 Y B VGND VNB 0.84 0.15 fixed
device MPA pfet_01v8_hvt Y A VPWR VPB 0.84 0.15 fixed
device MPB pfet_01v8_hvt Y B VPWR VPB 0.84 0.15 fixed
