* two-bit row written for the balance tests
.subckt row P N BA B1 BT VSS
X0 P BA cap_cmim w=2.2u l=2.2u
X1 P BA cap_cmim w=2.2u l=2.2u
X2 P BA cap_cmim w=2.2u l=2.2u
X3 P BA cap_cmim w=2.2u l=2.2u
X4 P B1 cap_cmim w=2.2u l=2.2u
X5 P B1 cap_cmim w=2.2u l=2.2u
X6 N BT cap_cmim w=2.2u l=2.2u
X7 N BT cap_cmim w=2.2u l=2.2u
X8 N BT cap_cmim w=2.2u l=2.2u
X9 N VSS cap_cmim w=2.2u l=2.2u
X10 N VSS cap_cmim w=2.2u l=2.2u
X11 N VSS cap_cmim w=2.2u l=2.2u
Cw0 P VSS 1.5f
Cw1 N VSS 1.5f
Cw2 N BT 0.5f
Cw3 P BA 0.5f
Cw4 P N 0.2f
Cw5 BA VSS 3f
Cw9 P 1f
.ends
