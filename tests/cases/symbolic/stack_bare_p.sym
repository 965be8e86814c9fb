cell stack_p 1

port A input 0
port B input 1
port Y output -1
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# m joins only MPA and MPB, so the p row has a bare column between two gates
device MNA nfet_01v8 Y A VGND VNB 0.42 0.15 fixed
device MNB nfet_01v8 VGND B Y VNB 0.42 0.15 fixed
device MPA pfet_01v8_hvt m A VPWR VPB 0.42 0.15 fixed
device MPB pfet_01v8_hvt Y B m VPB 0.42 0.15 fixed

row n VGND MNA Y MNB VGND
row p VPWR MPA m MPB Y
