cell pads 1

port A input 0
port B input 0
port Y output 2
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# a NAND with no poly track: each gate net reaches the pad row through an n and a p gate
device MA nfet_01v8 Y A m VNB 0.84 0.15 fixed
device MB nfet_01v8 m B VGND VNB 0.84 0.15 fixed
device MPA pfet_01v8_hvt Y A VPWR VPB 0.84 0.15 fixed
device MPB pfet_01v8_hvt VPWR B Y VPB 0.84 0.15 fixed
