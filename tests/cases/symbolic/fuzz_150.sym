cell fuzz_150 1
# a random source of the design review's fuzzing, seed 150: its routed li1 once broke li.1, li.3 or li.6 in Magic's check

port I0 input 0
port I1 input 0
port I2 input 0
port Z0 output 0
port Z1 output 0
port VPWR power
port VGND ground
port VPB nwell
port VNB pwell

device M0 nfet_01v8 Z1 I1 N1 VNB 1.680 0.15 fixed
device M1 pfet_01v8_hvt Z0 I2 Z1 VPB 1.920 0.50 fixed
device M2 pfet_01v8_hvt Z1 Z1 N0 VPB 2.520 0.15 fixed
device M3 pfet_01v8_hvt N1 I2 VPWR VPB 0.420 0.70 fixed
device M4 nfet_01v8 Z0 I0 N1 VNB 0.420 0.15 fixed
device M5 pfet_01v8_hvt N1 Z1 Z0 VPB 0.840 0.50 fixed
