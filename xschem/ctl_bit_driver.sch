v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bottom-plate driver} 120 -180 0 0 0.4 0.4 {}
T {ports} -320 -180 0 0 0.4 0.4 {}
N 220 0 240 0 {}
N 220 -30 220 -60 {}
N 220 120 240 120 {}
N 220 150 220 180 {}
N 180 0 180 60 {}
N 180 60 180 120 {}
N 180 60 140 60 {}
N 220 30 220 60 {}
N 220 60 220 90 {}
N 220 60 280 60 {}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=IN}
C {opin.sym} -240 -40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=MN
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 120 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 180 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 60 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 60 0 1 {name=l6 sig_type=std_logic lab=OUT}
