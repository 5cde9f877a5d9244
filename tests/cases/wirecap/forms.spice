* Value forms and continuation lines, 7 fF from A to VSS and 2.5 fF from A to B
.subckt other A VSS
C1 A VSS 99f
.ends other
.subckt forms A B VSS
C1 A VSS 1f
C2 A VSS 1fF
C3 A VSS 1000a
C4 A VSS 1e-15
C5 A VSS 0.001p
C6 A VSS 1F
C7 A
+ VSS
+ 1f
C8 b a 2.5FF
C9 A A 5f
X1 A B
+ VSS rppd l=0.5u
+ w=1u b=0
R1 B 0 1e15
.ends forms
