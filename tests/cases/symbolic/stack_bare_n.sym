cell stack_n 1

port A input 0
port B input 1
port Y output -1
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

# m joins only MA and MB, so the n row has a bare column between two gates
device MA nfet_01v8 m A VGND VNB 0.42 0.15 fixed
device MB nfet_01v8 Y B m VNB 0.42 0.15 fixed
device MPA pfet_01v8_hvt Y A VPWR VPB 0.42 0.15 fixed
device MPB pfet_01v8_hvt VPWR B Y VPB 0.42 0.15 fixed

row n VGND MA m MB Y
row p VPWR MPA Y MPB VPWR
