cell strap_near_diffusion 1
# the poly strap of A on track -1 runs over the n diffusion of the wide fingers

port A input -1
port Y output 3
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device MN nfet_01v8 Y A VGND VNB 4.08 0.15 scaled
device MP pfet_01v8_hvt Y A VPWR VPB 4.0 0.15 scaled

track A poly -1
track A li1 -1
