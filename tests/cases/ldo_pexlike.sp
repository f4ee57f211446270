* A stand-in for an extracted netlist of the dll-2mA LDO, written for the tests, not by Magic (same
* devices as the schematic of record at the time of writing), to test the benches' port wiring and
* the Middlebrook split rule. Like Magic output: port order differs from the schematic, devices
* are numbered X0.. with fingers as separate devices, node names are coordinates, the pass-gate net is split into subnodes by
* parasitic resistors (the EA output drains sit on two of them, the pass gates on four others, the
* Miller capacitor on a fifth), VIN and VOUT are split too, rhigh bodies float, and parasitic
* capacitors hang on the gate subnodes. Expected split: EA terminals = drains of X42 X43 X44 X45
* (EA2 fingers) and X48 X49 (EA4 fingers); probe node a_800_450#; 40 pass fingers.
.subckt ldo_pexlike VSS VOUT VIN VREF
X0 VOUT a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X1 a_n88_1200# a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X2 VOUT a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X3 a_n88_1200# a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X4 VOUT a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X5 a_n88_1200# a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X6 VOUT a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X7 a_n88_1200# a_1200_300# VIN VIN sg13_lv_pmos
+ w=5u l=0.13u ng=1 m=1
X8 VOUT a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X9 a_n88_1200# a_1200_300# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X10 VOUT a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X11 a_n88_1200# a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X12 VOUT a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X13 a_n88_1200# a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X14 VOUT a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X15 a_n88_1200# a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X16 VOUT a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X17 a_n88_1200# a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X18 VOUT a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X19 a_n88_1200# a_1200_600# VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X20 VOUT a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X21 a_n88_1200# a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X22 VOUT a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X23 a_n88_1200# a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X24 VOUT a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X25 a_n88_1200# a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X26 VOUT a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X27 a_n88_1200# a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X28 VOUT a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X29 a_n88_1200# a_1200_900# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X30 VOUT a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X31 a_n88_1200# a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X32 VOUT a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X33 a_n88_1200# a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X34 VOUT a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X35 a_n88_1200# a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X36 VOUT a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X37 a_n88_1200# a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X38 VOUT a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X39 a_n88_1200# a_1200_1200# a_n40_40# VIN sg13_lv_pmos w=5u l=0.13u ng=1 m=1
X40 a_600_700# a_300_300# a_700_100# VSS sg13_lv_nmos w=10u l=4u ng=2 m=1
X41 a_600_700# a_300_300# a_700_100# VSS sg13_lv_nmos w=10u l=4u ng=2 m=1
X42 a_800_450# VREF a_700_100# VSS sg13_lv_nmos w=5u l=4u ng=1 m=1
X43 a_800_450# VREF a_700_100# VSS sg13_lv_nmos w=5u l=4u ng=1 m=1
X44 a_800_450# VREF a_700_100# VSS sg13_lv_nmos w=5u l=4u ng=1 m=1
X45 a_800_460# VREF a_700_100# VSS sg13_lv_nmos w=5u l=4u ng=1 m=1
X46 a_600_700# a_600_700# VIN VIN sg13_lv_pmos w=4u l=4u ng=1 m=1
X47 a_600_700# a_600_700# VIN VIN sg13_lv_pmos w=4u l=4u ng=1 m=1
X48 a_800_450# a_600_700# VIN VIN sg13_lv_pmos w=4u l=4u ng=1 m=1
X49 a_800_460# a_600_700# VIN VIN sg13_lv_pmos w=4u l=4u ng=1 m=1
X50 a_700_100# a_200_100# VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
X51 a_700_100# a_200_100# VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
X52 a_200_100# a_200_100# VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
X53 VIN a_100_10# w_n0_n500# rhigh w=0.5u l=12u b=0 m=1
X54 a_100_10# a_100_20# w_n1_n500# rhigh w=0.5u l=12u b=0 m=1
X55 a_100_20# a_100_30# w_n2_n500# rhigh w=0.5u l=12u b=0 m=1
X56 a_100_30# a_100_40# w_n3_n500# rhigh w=0.5u l=12u b=0 m=1
X57 a_100_40# a_200_100# w_n4_n500# rhigh w=0.5u l=12u b=0 m=1
X58 a_n88_1200# a_50_1# w_n10_n500# rhigh w=0.5u l=5u b=0 m=1
X59 a_50_1# a_50_2# w_n11_n500# rhigh w=0.5u l=5u b=0 m=1
X60 a_50_2# a_300_300# w_n12_n500# rhigh w=0.5u l=5u b=0 m=1
X61 a_300_300# a_50_3# w_n13_n500# rhigh w=0.5u l=5u b=0 m=1
X62 a_50_3# a_50_4# w_n14_n500# rhigh w=0.5u l=5u b=0 m=1
X63 a_50_4# VSS w_n15_n500# rhigh w=0.5u l=5u b=0 m=1
X64 VOUT VSS cap_cmim w=20u l=20u m=1
X65 a_1500_500# VOUT cap_cmim w=30u l=30u m=1
R0 a_800_450# a_800_460# 1.52
R1 a_800_450# a_1000_400# 3.2
R2 a_1000_400# a_1200_300# 2.1
R3 a_1200_300# a_1200_600# 5.07
R4 a_1200_600# a_1200_900# 5.07
R5 a_1200_900# a_1200_1200# 5.07
R6 a_1200_600# a_1500_500# 0.8
R7 VIN a_n40_40# 0.35
R8 VOUT a_n88_1200# 0.41
C0 a_800_450# VSS 2.1f
C1 a_1000_400# VSS 0.9f
C2 a_1200_300# VSS 3.3f
C3 a_1200_600# VSS 3.3f
C4 a_1200_900# VSS 3.3f
C5 a_1200_1200# VSS 3.3f
C6 a_1500_500# VSS 1.2f
C7 a_300_300# VSS 0.7f
C8 a_1200_600# VOUT 0.6f
.ends
.end
