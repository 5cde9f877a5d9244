* Synthetic extraction of maple_interp for the tests of maple.wirecap
.subckt maple_interp P0 P1 P2 P3 P4 N0 N1 N2 N3 N4 VSS
X0 P0 pa VSS rppd l=0.5u w=1u b=0
X1 N0 na VSS rppd l=0.5u w=1u b=0
C0 P0 VSS 0.2f
C1 P1 VSS 0.3f
C2 P2 VSS 0.3f
C3 P3 VSS 0.3f
C4 P4 VSS 0.2f
C5 N0 VSS 0.2f
C6 N1 VSS 0.3f
C7 N2 VSS 0.3f
C8 N3 VSS 0.3f
C9 N4 VSS 0.2f
Rfloat0 net_1 0 1e15
.ends maple_interp
