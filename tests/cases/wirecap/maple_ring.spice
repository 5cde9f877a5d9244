* Synthetic flat maple_ring for the tests of maple.wirecap, over the synthetic cells of this folder.
* The ring's own wiring is 7.1 fF on each stage output (6.5 fF to VSS, 0.6 fF to its twin) and
* 1.2, 1.25 and 1.15 fF on the inner taps of the P strings (1.15, 1.25 and 1.2 fF on the N strings),
* 1.1 fF of each to VSS and the rest to the neighbouring taps. Inner nets of the cells carry
* layout names (d1_head), not the schematic's.
.subckt maple_ring VDD VSS VCTRL
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21
+ TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TP32 TP33 TP34 TP35 TP36 TP37 TP38 TP39 TP40 TP41 TP42 TP43
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21
+ TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 TN32 TN33 TN34 TN35 TN36 TN37 TN38 TN39 TN40 TN41 TN42 TN43
+ CNT_CLK
X1 VBP VCTRL bias_ndeg VSS sg13_lv_nmos w=3.5u l=0.25u
Rfloat0 bias_net_1 0 1e15
CB1 VBN VSS 3f
CB2 VBP VDD 3f
CB3 VCTRL VSS 0.1f
CB4 CNT_CLK VSS 1f
* stage 0
CWP0 TP0 VSS 8.8f
CHP0 TP0 d0_head 0.5f
CWN0 TN0 VSS 8.8fF
CHN0 TN0 d0_head 0.5f
CX0 TP0 TN0 0.85f
X100 TP0 TP40 d0_head VDD sg13_lv_pmos w=3u l=0.13u
CWP1 TP1 VSS 1400a
CWP2 TP2 VSS 1.4e-15
CWP3 TP3 VSS 0.0014p
CWN1 TN1 VSS 1.4F
CWN2 TN2 VSS 1.4f
CWN3 TN3 VSS 1.4fF
CC1 TP1 TP2 0.1f
CC2 TP2 TP3 0.05f
CC45 TN1 TN2 0.05f
CC46 TN2 TN3 0.1f
* stage 1
CWP4 TP4 VSS
+ 8400a
CHP4 TP4 d1_head 0.5f
CWN4 TN4 VSS
+ 8.4e-15
CHN4 TN4 d1_head 0.5f
CX4 TP4 TN4 0.85f
X101 TP4 TP0 d1_head VDD sg13_lv_pmos w=3u l=0.13u
CWP5 TP5 VSS 0.0014p
CWP6 TP6 VSS 1.4F
CWP7 TP7 VSS 1.4f
CWN5 TN5 VSS 1.4fF
CWN6 TN6 VSS 1400a
CWN7 TN7 VSS 1.4e-15
CC5 TP5 TP6 0.1f
CC6 TP6 TP7 0.05f
CC49 TN5 TN6 0.05f
CC50 TN6 TN7 0.1f
* stage 2
CWP8 TP8 VSS 0.0084p
CHP8 TP8 d2_head 0.5f
CWN8 TN8 VSS 8.4F
CHN8 TN8 d2_head 0.5f
CX8 TP8 TN8 0.85f
X102 TP8 TP4 d2_head VDD sg13_lv_pmos w=3u l=0.13u
CWP9 TP9 VSS 1.4f
CWP10 TP10 VSS 1.4fF
CWP11 TP11 VSS 1400a
CWN9 TN9 VSS 1.4e-15
CWN10 TN10 VSS 0.0014p
CWN11 TN11 VSS 1.4F
CC9 TP9 TP10 0.1f
CC10 TP10 TP11 0.05f
CC53 TN9 TN10 0.05f
CC54 TN10 TN11 0.1f
* stage 3
CWP12 TP12 VSS 8.4f
CHP12 TP12 d3_head 0.5f
CWN12 TN12 VSS 8.4fF
CHN12 TN12 d3_head 0.5f
CX12 TP12 TN12 0.85f
X103 TP12 TP8 d3_head VDD sg13_lv_pmos w=3u l=0.13u
CWP13 TP13 VSS 1400a
CWP14 TP14 VSS 1.4e-15
CWP15 TP15 VSS 0.0014p
CWN13 TN13 VSS 1.4F
CWN14 TN14 VSS 1.4f
CWN15 TN15 VSS 1.4fF
CC13 TP13 TP14 0.1f
CC14 TP14 TP15 0.05f
CC57 TN13 TN14 0.05f
CC58 TN14 TN15 0.1f
* stage 4
CWP16 TP16 VSS 8400a
CHP16 TP16 d4_head 0.5f
CWN16 TN16 VSS 8.4e-15
CHN16 TN16 d4_head 0.5f
CX16 TP16 TN16 0.85f
X104 TP16 TP12 d4_head VDD sg13_lv_pmos w=3u l=0.13u
CWP17 TP17 VSS 0.0014p
CWP18 TP18 VSS 1.4F
CWP19 TP19 VSS 1.4f
CWN17 TN17 VSS 1.4fF
CWN18 TN18 VSS 1400a
CWN19 TN19 VSS 1.4e-15
CC17 TP17 TP18 0.1f
CC18 TP18 TP19 0.05f
CC61 TN17 TN18 0.05f
CC62 TN18 TN19 0.1f
* stage 5
CWP20 TP20 VSS 0.0084p
CHP20 TP20 d5_head 0.5f
CWN20 TN20 VSS 8.4F
CHN20 TN20 d5_head 0.5f
CX20 TP20 TN20 0.85f
X105 TP20 TP16 d5_head VDD sg13_lv_pmos w=3u l=0.13u
CWP21 TP21 VSS 1.4f
CWP22 TP22 VSS 1.4fF
CWP23 TP23 VSS 1400a
CWN21 TN21 VSS 1.4e-15
CWN22 TN22 VSS 0.0014p
CWN23 TN23 VSS 1.4F
CC21 TP21 TP22 0.1f
CC22 TP22 TP23 0.05f
CC65 TN21 TN22 0.05f
CC66 TN22 TN23 0.1f
* stage 6
CWP24 TP24 VSS 8.4f
CHP24 TP24 d6_head 0.5f
CWN24 TN24 VSS 8.4fF
CHN24 TN24 d6_head 0.5f
CX24 TP24 TN24 0.85f
X106 TP24 TP20 d6_head VDD sg13_lv_pmos w=3u l=0.13u
CWP25 TP25 VSS 1400a
CWP26 TP26 VSS 1.4e-15
CWP27 TP27 VSS 0.0014p
CWN25 TN25 VSS 1.4F
CWN26 TN26 VSS 1.4f
CWN27 TN27 VSS 1.4fF
CC25 TP25 TP26 0.1f
CC26 TP26 TP27 0.05f
CC69 TN25 TN26 0.05f
CC70 TN26 TN27 0.1f
* stage 7
CWP28 TP28 VSS 8400a
CHP28 TP28 d7_head 0.5f
CWN28 TN28 VSS 8.4e-15
CHN28 TN28 d7_head 0.5f
CX28 TP28 TN28 0.85f
X107 TP28 TP24 d7_head VDD sg13_lv_pmos w=3u l=0.13u
CWP29 TP29 VSS 0.0014p
CWP30 TP30 VSS 1.4F
CWP31 TP31 VSS 1.4f
CWN29 TN29 VSS 1.4fF
CWN30 TN30 VSS 1400a
CWN31 TN31 VSS 1.4e-15
CC29 TP29 TP30 0.1f
CC30 TP30 TP31 0.05f
CC73 TN29 TN30 0.05f
CC74 TN30 TN31 0.1f
* stage 8
CWP32 TP32 VSS 0.0084p
CHP32 TP32 d8_head 0.5f
CWN32 TN32 VSS 8.4F
CHN32 TN32 d8_head 0.5f
CX32 TP32 TN32 0.85f
X108 TP32 TP28 d8_head VDD sg13_lv_pmos w=3u l=0.13u
CWP33 TP33 VSS 1.4f
CWP34 TP34 VSS 1.4fF
CWP35 TP35 VSS 1400a
CWN33 TN33 VSS 1.4e-15
CWN34 TN34 VSS 0.0014p
CWN35 TN35 VSS 1.4F
CC33 TP33 TP34 0.1f
CC34 TP34 TP35 0.05f
CC77 TN33 TN34 0.05f
CC78 TN34 TN35 0.1f
* stage 9
CWP36 TP36 VSS 8.4f
CHP36 TP36 d9_head 0.5f
CWN36 TN36 VSS 8.4fF
CHN36 TN36 d9_head 0.5f
CX36 TP36 TN36 0.85f
X109 TP36 TP32 d9_head VDD sg13_lv_pmos w=3u l=0.13u
CWP37 TP37 VSS 1400a
CWP38 TP38 VSS 1.4e-15
CWP39 TP39 VSS 0.0014p
CWN37 TN37 VSS 1.4F
CWN38 TN38 VSS 1.4f
CWN39 TN39 VSS 1.4fF
CC37 TP37 TP38 0.1f
CC38 TP38 TP39 0.05f
CC81 TN37 TN38 0.05f
CC82 TN38 TN39 0.1f
* stage 10
CWP40 TP40 VSS 8400a
CHP40 TP40 d10_head 0.5f
CWN40 TN40 VSS 8.4e-15
CHN40 TN40 d10_head 0.5f
CX40 TP40 TN40 0.85f
X110 TP40 TP36 d10_head VDD sg13_lv_pmos w=3u l=0.13u
CWP41 TP41 VSS 0.0014p
CWP42 TP42 VSS 1.4F
CWP43 TP43 VSS 1.4f
CWN41 TN41 VSS 1.4fF
CWN42 TN42 VSS 1400a
CWN43 TN43 VSS 1.4e-15
CC41 TP41 TP42 0.1f
CC42 TP42 TP43 0.05f
CC85 TN41 TN42 0.05f
CC86 TN42 TN43 0.1f
* counter-clock buffer
CBP TP0 cnt_ap 0.2f
CBN TN0 cnt_an 0.2f
.ends maple_ring
