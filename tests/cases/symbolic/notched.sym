cell notched 1

port A input 0
port B input 0
port Y output 2
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# a pfet_01v8 beside a pfet_01v8_hvt: HVTP is notched round the first
device MNA nfet_01v8 Y A VGND VNB 0.42 0.15 fixed
device MNB nfet_01v8 Y B VGND VNB 0.42 0.15 fixed
device MPA pfet_01v8 Y A VPWR VPB 0.84 0.15 fixed
device MPB pfet_01v8_hvt Y B VPWR VPB 0.84 0.15 fixed
