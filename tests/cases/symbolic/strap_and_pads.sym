cell mnand 1
# the poly strap of A on track 0 passes the pad row of B, which has no track

port A input 0
port B input 1
port Y output 3
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device MA1 nfet_01v8 Y A N1 VNB 0.84 0.15 fixed
device MB1 nfet_01v8 N1 B VGND VNB 0.84 0.15 fixed
device MB2 nfet_01v8 N2 B VGND VNB 0.84 0.15 fixed
device MA2 nfet_01v8 Y A N2 VNB 0.84 0.15 fixed
device PA pfet_01v8_hvt Y A VPWR VPB 0.84 0.15 fixed
device PB pfet_01v8_hvt Y B VPWR VPB 0.84 0.15 fixed

track A poly 0
track A li1 0
