* the converter case without row 3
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
X14 xslice2_p xslice2_ba cap_cmim l=2.2u w=2.2u
X15 xslice2_p xslice2_ba cap_cmim l=2.2u w=2.2u
X16 xslice2_p xslice2_ba cap_cmim l=2.2u w=2.2u
X17 xslice2_p xslice2_ba cap_cmim l=2.2u w=2.2u
X18 xslice2_p xslice2_b4 cap_cmim l=2.2u w=2.2u
X19 xslice2_p xslice2_b4 cap_cmim l=2.2u w=2.2u
X20 xslice2_n xslice2_bt cap_cmim l=2.2u w=2.2u
X21 xslice2_n xslice2_bt cap_cmim l=2.2u w=2.2u
X22 xslice2_n xslice2_bt cap_cmim l=2.2u w=2.2u
X23 xslice2_n VSS cap_cmim l=2.2u w=2.2u
X24 xslice2_n VSS cap_cmim l=2.2u w=2.2u
X25 xslice2_n VSS cap_cmim l=2.2u w=2.2u
X26 xslice1_p xslice1_ba cap_cmim l=2.2u w=2.2u
X27 xslice1_p xslice1_ba cap_cmim l=2.2u w=2.2u
X28 xslice1_p xslice1_ba cap_cmim l=2.2u w=2.2u
X29 xslice1_p xslice1_ba cap_cmim l=2.2u w=2.2u
X30 xslice1_p xslice1_b4 cap_cmim l=2.2u w=2.2u
X31 xslice1_p xslice1_b4 cap_cmim l=2.2u w=2.2u
X32 xslice1_n xslice1_bt cap_cmim l=2.2u w=2.2u
X33 xslice1_n xslice1_bt cap_cmim l=2.2u w=2.2u
X34 xslice1_n xslice1_bt cap_cmim l=2.2u w=2.2u
X35 xslice1_n VSS cap_cmim l=2.2u w=2.2u
X36 xslice1_n VSS cap_cmim l=2.2u w=2.2u
X37 xslice1_n VSS cap_cmim l=2.2u w=2.2u
X38 xslice0_p xslice0_ba cap_cmim l=2.2u w=2.2u
X39 xslice0_p__1 xslice0_ba cap_cmim l=2.2u w=2.2u
X40 xslice0_n xslice0_bt cap_cmim l=2.2u w=2.2u
X41 xslice0_n__1 VSS cap_cmim l=2.2u w=2.2u
C0 xslice4_p VSS 3.08f
C1 xslice4_p xslice4_ba 0.5f
C2 xslice4_n VSS 1.5f
C3 xslice4_n xslice4_bt 0.5f
C4 xslice2_p VSS 1.5f
C5 xslice2_p xslice2_ba 0.5f
C6 xslice2_n VSS 2.2f
C7 xslice2_n xslice2_bt 0.5f
C8 XSLICE1_P VSS 2.4f
C9 xslice1_p xslice1_ba 0.5f
C10 xslice1_p xslice2_n 0.3f
C11 xslice1_n VSS 1.7f
C12 xslice1_n xslice1_bt 0.5f
C13 xslice0_p VSS 1.5f
C14 xslice0_p__1 VSS 0.7f
C15 xslice0_n VSS 1.0f
C16 xslice0_n__1 xslice0_bt 0.2f
R0 xslice0_p xslice0_p__1 12.5
R1 xslice0_n xslice0_n__1 8.0
.ends
