cell fuzz_1014 1
# a random source of the design review's fuzzing, seed 1014: its routed li1 once broke li.1, li.3 or li.6 in Magic's check

port I0 input -1
port Z0 output 1
port N2 output 0
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device M0 nfet_01v8 Z0 N2 N1 VNB 3.200 0.55 fixed
device M1 nfet_01v8 Z0 I0 VGND VNB 0.420 0.15 fixed
device M2 pfet_01v8_hvt N1 Z0 N2 VPB 0.630 0.70 fixed
