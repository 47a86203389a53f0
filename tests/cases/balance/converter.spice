* five-row converter written for the balance tests, flat as Magic extracts it
.subckt ctl_adc5 VIN CLK D4 D3 D2 D1 D0 DONE VDD VSS
X0 VDD xslice2_z4 xslice2_b4 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.45u
X1 VSS VSS cap_cmim l=2.2u w=2.2u
X2 xslice4_p xslice4_ba cap_cmim l=2.2u w=2.2u
X3 xslice4_p xslice4_ba cap_cmim l=2.2u w=2.2u
X4 xslice4_p xslice4_ba cap_cmim l=2.2u w=2.2u
X5 xslice4_p xslice4_ba cap_cmim l=2.2u w=2.2u
X6 xslice4_p VSS cap_cmim l=2.2u w=2.2u
X7 xslice4_p VSS cap_cmim l=2.2u w=2.2u
X8 xslice4_n xslice4_bt cap_cmim l=2.2u w=2.2u
X9 xslice4_n xslice4_bt cap_cmim l=2.2u w=2.2u
X10 xslice4_n xslice4_bt cap_cmim l=2.2u w=2.2u
X11 xslice4_n VSS cap_cmim l=2.2u w=2.2u
X12 xslice4_n VSS cap_cmim l=2.2u w=2.2u
X13 xslice4_n VSS cap_cmim l=2.2u w=2.2u
X14 xslice3_p xslice3_ba cap_cmim l=2.2u w=2.2u
X15 xslice3_p xslice3_ba cap_cmim l=2.2u w=2.2u
X16 xslice3_p xslice3_ba cap_cmim l=2.2u w=2.2u
X17 xslice3_p xslice3_ba cap_cmim l=2.2u w=2.2u
X18 xslice3_p xslice3_b4 cap_cmim l=2.2u w=2.2u
X19 xslice3_p xslice3_b4 cap_cmim l=2.2u w=2.2u
X20 xslice3_n xslice3_bt cap_cmim l=2.2u w=2.2u
X21 xslice3_n xslice3_bt cap_cmim l=2.2u w=2.2u
X22 xslice3_n xslice3_bt cap_cmim l=2.2u w=2.2u
X23 xslice3_n VSS cap_cmim l=2.2u w=2.2u
X24 xslice3_n VSS cap_cmim l=2.2u w=2.2u
X25 xslice3_n VSS cap_cmim l=2.2u w=2.2u
X26 xslice2_p xslice2_ba cap_cmim l=2.2u w=2.2u
X27 xslice2_p xslice2_ba cap_cmim l=2.2u w=2.2u
X28 xslice2_p xslice2_ba cap_cmim l=2.2u w=2.2u
X29 xslice2_p xslice2_ba cap_cmim l=2.2u w=2.2u
X30 xslice2_p xslice2_b4 cap_cmim l=2.2u w=2.2u
X31 xslice2_p xslice2_b4 cap_cmim l=2.2u w=2.2u
X32 xslice2_n xslice2_bt cap_cmim l=2.2u w=2.2u
X33 xslice2_n xslice2_bt cap_cmim l=2.2u w=2.2u
X34 xslice2_n xslice2_bt cap_cmim l=2.2u w=2.2u
X35 xslice2_n VSS cap_cmim l=2.2u w=2.2u
X36 xslice2_n VSS cap_cmim l=2.2u w=2.2u
X37 xslice2_n VSS cap_cmim l=2.2u w=2.2u
X38 xslice1_p xslice1_ba cap_cmim l=2.2u w=2.2u
X39 xslice1_p xslice1_ba cap_cmim l=2.2u w=2.2u
X40 xslice1_p xslice1_ba cap_cmim l=2.2u w=2.2u
X41 xslice1_p xslice1_ba cap_cmim l=2.2u w=2.2u
X42 xslice1_p xslice1_b4 cap_cmim l=2.2u w=2.2u
X43 xslice1_p xslice1_b4 cap_cmim l=2.2u w=2.2u
X44 xslice1_n xslice1_bt cap_cmim l=2.2u w=2.2u
X45 xslice1_n xslice1_bt cap_cmim l=2.2u w=2.2u
X46 xslice1_n xslice1_bt cap_cmim l=2.2u w=2.2u
X47 xslice1_n VSS cap_cmim l=2.2u w=2.2u
X48 xslice1_n VSS cap_cmim l=2.2u w=2.2u
X49 xslice1_n VSS cap_cmim l=2.2u w=2.2u
X50 xslice0_p xslice0_ba cap_cmim l=2.2u w=2.2u
X51 xslice0_p__1 xslice0_ba cap_cmim l=2.2u w=2.2u
X52 xslice0_n xslice0_bt cap_cmim l=2.2u w=2.2u
X53 xslice0_n__1 VSS cap_cmim l=2.2u w=2.2u
C0 xslice4_p VSS 3.08f
C1 xslice4_p xslice4_ba 0.5f
C2 xslice4_n VSS 1.5f
C3 xslice4_n xslice4_bt 0.5f
C4 xslice3_p VSS 3.1f
C5 xslice3_p xslice3_ba 0.5f
C6 xslice3_n VSS 1.5f
C7 xslice3_n xslice3_bt 0.5f
C8 xslice3_ba VSS 3f
C9 xslice2_p VSS 1.5f
C10 xslice2_p xslice2_ba 0.5f
C11 xslice2_n VSS 2.2f
C12 xslice2_n xslice2_bt 0.5f
C13 XSLICE1_P VSS 2.4f
C14 xslice1_p xslice1_ba 0.5f
C15 xslice1_p xslice2_n 0.3f
C16 xslice1_n VSS 1.7f
C17 xslice1_n xslice1_bt 0.5f
C18 xslice0_p VSS 1.5f
C19 xslice0_p__1 VSS 0.7f
C20 xslice0_n VSS 1.0f
C21 xslice0_n__1 xslice0_bt 0.2f
R0 xslice0_p xslice0_p__1 12.5
R1 xslice0_n xslice0_n__1 8.0
.ends
