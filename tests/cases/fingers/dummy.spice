* a shorted dummy that Magic writes with all of its diffusion as drain, beside a finger with both given
.subckt dummy T VSS
X0 T T T VSS sg13_hv_nmos ad=0.76p pd=4.38u as=5.7487p ps=70.2u w=4u l=1u pre_layout=0
X1 T T T VSS sg13_hv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1u pre_layout=0
X2 T T T VSS sg13_hv_nmos ad=0.05p pd=0.9u as=0 ps=0 w=0.1u l=1u pre_layout=0
.ends dummy
