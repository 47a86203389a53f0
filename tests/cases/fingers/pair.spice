* two devices of two fingers, one written with drain and source in both orders
.subckt pair A B Y VDD VSS
X0 Y A mid VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 mid A Y VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X2 mid B VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X3 mid B VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X4 Y A VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X5 Y B VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X6 Y VSS cap_cmim l=2.2u w=2.2u
Cw0 Y VSS 1.5e-15
Cw1 A B 2.5e-16
.ends pair
