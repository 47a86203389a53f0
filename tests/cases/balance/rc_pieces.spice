* the p_heavier row extracted with parasitics = "rc", so P and N come in pieces
.subckt row P N BA B1 BT VSS
X0 P BA cap_cmim w=2.2u l=2.2u
X1 P BA cap_cmim w=2.2u l=2.2u
X2 P__1 BA cap_cmim w=2.2u l=2.2u
X3 P__1 BA cap_cmim w=2.2u l=2.2u
X4 P__2 B1 cap_cmim w=2.2u l=2.2u
X5 P B1 cap_cmim w=2.2u l=2.2u
X6 N BT cap_cmim w=2.2u l=2.2u
X7 N BT cap_cmim w=2.2u l=2.2u
X8 N__1 BT cap_cmim w=2.2u l=2.2u
X9 N__1 VSS cap_cmim w=2.2u l=2.2u
X10 N VSS cap_cmim w=2.2u l=2.2u
X11 N VSS cap_cmim w=2.2u l=2.2u
Cw0 P VSS 1.0f
Cw1 N VSS 1.5f
Cw2 N__1 BT 0.5f
Cw3 P__2 BA 0.5f
Cw4 P N__1 0.2f
Cw5 BA VSS 3f
Cw6 P__1 VSS 1.5f
R0 P P__1 21.3
R1 P P__2 9.6
R2 N N__1 14.1
.ends
