* netlist parser case written for tests/test_netlist.py
.subckt other A B
XM9 A B A B sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt pair_cell A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=2u l=500n
+ ng=2 m=1
XMP Y A VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
.ends
