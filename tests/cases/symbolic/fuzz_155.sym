cell fuzz_155 1
# a random source of the design review's fuzzing, seed 155: its routed li1 once broke li.1, li.3 or li.6 in Magic's check

port I0 input 0
port I1 input 0
port Z0 output 0
port Z1 output 0
port N0 output 0
port N1 output 0
port N2 output 0
port N4 output 0
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device M0 nfet_01v8 Z1 N1 N4 VNB 0.840 0.25 fixed
device M1 pfet_01v8_hvt N0 I0 Z0 VPB 2.520 0.15 fixed
device M2 special_nfet_01v8 N1 I1 N2 VNB 0.360 0.15 fixed
device M3 pfet_01v8 N0 Z1 Z0 VPB 1.000 0.15 fixed
device M4 special_nfet_01v8 Z0 N0 N3 VNB 0.360 0.15 fixed
device M5 pfet_01v8 N4 N0 Z1 VPB 0.630 0.15 fixed
device M6 nfet_01v8 Z1 N2 VGND VNB 0.500 0.50 fixed
device M7 nfet_01v8 N4 N4 Z1 VNB 2.400 0.15 fixed
device M8 special_nfet_01v8 N4 I0 N3 VNB 0.720 0.15 fixed
device M9 special_nfet_01v8 Z0 Z0 N4 VNB 1.440 0.15 fixed
device M10 special_nfet_01v8 Z0 I1 N2 VNB 1.440 0.15 fixed
