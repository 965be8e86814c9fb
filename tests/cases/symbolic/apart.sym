cell apart 1

port A input 0
port B input 0
port Y output 2
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# the n row's one gate, of A, may not sit under MPB's gate of B, and goes under MPA's
device MNA nfet_01v8 Y A VGND VNB 0.42 0.15 fixed
device MPB pfet_01v8_hvt Y B VPWR VPB 0.84 0.15 fixed
device MPA pfet_01v8_hvt VPWR A Y VPB 0.84 0.15 fixed
order p MPB MPA
