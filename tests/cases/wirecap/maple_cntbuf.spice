* Synthetic extraction of maple_cntbuf for the tests of maple.wirecap
.subckt maple_cntbuf INP INN OUT VDD VSS
C0 INP VSS 0.4f
C1 INN VSS 0.4f
C2 INP ap 0.2f
C3 INN an 0.2f
C4 OUT VSS 1f
.ends maple_cntbuf
