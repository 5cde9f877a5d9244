* Synthetic extraction of maple_bias for the tests of maple.wirecap
.subckt maple_bias VCTRL VBN VBP VDD VSS
C0 VBN VSS 3f
C1 VBP VDD 3f
C2 VCTRL VSS 0.1f
.ends maple_bias
