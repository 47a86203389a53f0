v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input switch} 120 -180 0 0 0.4 0.4 {}
T {bottom-plate hold} 720 -180 0 0 0.4 0.4 {}
T {ports} -320 -180 0 0 0.4 0.4 {}
N 180 0 140 0 {}
N 220 0 240 0 {}
N 500 0 540 0 {}
N 460 0 440 0 {}
N 220 -30 220 -60 {}
N 460 -30 460 -60 {}
N 160 -60 220 -60 {}
N 220 -60 460 -60 {}
N 220 30 220 60 {}
N 460 30 460 60 {}
N 220 60 460 60 {}
N 460 60 560 60 {}
N 780 0 740 0 {}
N 820 0 840 0 {}
N 820 -30 820 -60 {}
N 820 30 820 60 {}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=VIN}
C {opin.sym} -240 -40 0 0 {name=p2 lab=BA}
C {ipin.sym} -200 0 0 0 {name=p3 lab=SAMPLE}
C {ipin.sym} -200 40 0 0 {name=p4 lab=SAMPLE_B}
C {ipin.sym} -200 80 0 0 {name=p5 lab=HOLD}
C {iopin.sym} -200 120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MSP
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 1 {name=MSN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MH
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=SAMPLE_B}
C {lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l3 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -60 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 560 60 0 1 {name=l6 sig_type=std_logic lab=BA}
C {lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 840 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -60 0 0 {name=l9 sig_type=std_logic lab=BA}
C {lab_pin.sym} 820 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
