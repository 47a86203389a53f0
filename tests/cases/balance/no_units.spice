* two-bit row written for the balance tests
.subckt row P N BA B1 BT VSS
Cw0 P VSS 1.5f
Cw1 N VSS 1.5f
Cw2 N BT 0.5f
Cw3 P BA 0.5f
Cw4 P N 0.2f
Cw5 BA VSS 3f
.ends
