cell mux 1
# A and B ask for one pin track

port A input -3
port B input -3
port S0 input 0
port S1 input 0
port X output 3
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device MA nfet_01v8 M S0 A VNB 0.42 0.15 fixed
device MB nfet_01v8 M S1 B VNB 0.42 0.15 fixed
device MN nfet_01v8 X M VGND VNB 0.84 0.15 fixed
device MP pfet_01v8_hvt X M VPWR VPB 1.26 0.15 fixed
