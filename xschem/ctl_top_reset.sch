v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {top-plate reset} 200 -180 0 0 0.4 0.4 {}
T {assisted reset while the CA plates rise} 200 120 0 0 0.4 0.4 {}
T {ports} -320 -180 0 0 0.4 0.4 {}
N 180 0 140 0 {}
N 220 0 240 0 {}
N 220 30 220 60 {}
N 500 0 540 0 {}
N 460 0 440 0 {}
N 460 30 460 60 {}
N 220 -30 220 -60 {}
N 460 -30 460 -60 {}
N 160 -60 220 -60 {}
N 220 -60 460 -60 {}
N 180 300 140 300 {}
N 220 300 240 300 {}
N 220 270 220 240 {}
N 220 330 220 360 {}
N 500 300 540 300 {}
N 460 300 440 300 {}
N 460 270 460 240 {}
N 460 330 460 360 {}
C {opin.sym} -240 -80 0 0 {name=p1 lab=P}
C {opin.sym} -240 -40 0 0 {name=p2 lab=N}
C {ipin.sym} -200 0 0 0 {name=p3 lab=RST_B}
C {ipin.sym} -200 40 0 0 {name=p4 lab=RST_N_B}
C {ipin.sym} -200 80 0 0 {name=p5 lab=ASSIST_B}
C {iopin.sym} -200 120 0 0 {name=p6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MRP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 1 {name=MRN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MAP
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 300 0 1 {name=MAN
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l3 sig_type=std_logic lab=P}
C {lab_pin.sym} 540 0 0 1 {name=l4 sig_type=std_logic lab=RST_N_B}
C {lab_pin.sym} 440 0 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 60 0 0 {name=l6 sig_type=std_logic lab=N}
C {lab_pin.sym} 160 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 300 0 0 {name=l8 sig_type=std_logic lab=ASSIST_B}
C {lab_pin.sym} 240 300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 240 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 360 0 0 {name=l11 sig_type=std_logic lab=P}
C {lab_pin.sym} 540 300 0 1 {name=l12 sig_type=std_logic lab=ASSIST_B}
C {lab_pin.sym} 440 300 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 240 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 360 0 0 {name=l15 sig_type=std_logic lab=N}
