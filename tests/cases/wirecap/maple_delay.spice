* Synthetic extraction of maple_delay for the tests of maple.wirecap
.subckt maple_delay INP INN OUTP OUTN VBN VBP VDD VSS
X0 OUTP INP head VDD sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 OUTN INN tail VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
C0 OUTP VSS 1f
C1 OUTN VSS 1f
C2 OUTP OUTN 0.25f
C3 OUTP head 0.5f
C4 OUTN head 0.5f
C5 INP VSS 0.5f
C6 INN VSS 0.5f
C7 head VDD 10f
C8 VBN VSS 3f
C9 VBP VDD 3f
.ends maple_delay
