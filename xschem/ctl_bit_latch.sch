v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ports} -320 -180 0 0 0.4 0.4 {}
T {ONE rail set NOR} 80 -180 0 0 0.4 0.4 {}
T {ONE rail output NOR} 720 -180 0 0 0.4 0.4 {}
T {ZERO rail set NOR} 80 340 0 0 0.4 0.4 {}
T {ZERO rail output NOR} 720 340 0 0 0.4 0.4 {}
N 180 -80 140 -80 {}
N 220 -80 240 -80 {}
N 220 -110 220 -140 {}
N 180 20 140 20 {}
N 220 20 240 20 {}
N 220 -50 220 -30 {}
N 220 -30 220 -10 {}
N 220 -30 280 -30 {}
N 180 140 140 140 {}
N 220 140 240 140 {}
N 220 170 220 200 {}
N 460 140 500 140 {}
N 420 140 400 140 {}
N 420 170 420 200 {}
N 220 50 220 80 {}
N 220 80 220 110 {}
N 220 80 420 80 {}
N 420 80 540 80 {}
N 420 80 420 110 {}
N 820 -80 780 -80 {}
N 860 -80 880 -80 {}
N 860 -110 860 -140 {}
N 820 20 780 20 {}
N 860 20 880 20 {}
N 860 -50 860 -30 {}
N 860 -30 860 -10 {}
N 860 -30 920 -30 {}
N 820 140 780 140 {}
N 860 140 880 140 {}
N 860 170 860 200 {}
N 1100 140 1140 140 {}
N 1060 140 1040 140 {}
N 1060 170 1060 200 {}
N 860 50 860 80 {}
N 860 80 860 110 {}
N 860 80 1060 80 {}
N 1060 80 1180 80 {}
N 1060 80 1060 110 {}
N 180 440 140 440 {}
N 220 440 240 440 {}
N 220 410 220 380 {}
N 180 540 140 540 {}
N 220 540 240 540 {}
N 220 470 220 490 {}
N 220 490 220 510 {}
N 220 490 280 490 {}
N 180 660 140 660 {}
N 220 660 240 660 {}
N 220 690 220 720 {}
N 460 660 500 660 {}
N 420 660 400 660 {}
N 420 690 420 720 {}
N 220 570 220 600 {}
N 220 600 220 630 {}
N 220 600 420 600 {}
N 420 600 540 600 {}
N 420 600 420 630 {}
N 820 440 780 440 {}
N 860 440 880 440 {}
N 860 410 860 380 {}
N 820 540 780 540 {}
N 860 540 880 540 {}
N 860 470 860 490 {}
N 860 490 860 510 {}
N 860 490 920 490 {}
N 820 660 780 660 {}
N 860 660 880 660 {}
N 860 690 860 720 {}
N 1100 660 1140 660 {}
N 1060 660 1040 660 {}
N 1060 690 1060 720 {}
N 860 570 860 600 {}
N 860 600 860 630 {}
N 860 600 1060 600 {}
N 1060 600 1180 600 {}
N 1060 600 1060 630 {}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=SET_ONE}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=SET_ZERO}
C {ipin.sym} -200 0 0 0 {name=p3 lab=CLEAR}
C {opin.sym} -240 40 0 0 {name=p4 lab=ONE}
C {opin.sym} -240 80 0 0 {name=p5 lab=ZERO}
C {iopin.sym} -200 120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 0 0 {name=MONE3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 20 0 0 {name=MONE4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 140 0 0 {name=MONE1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 140 0 1 {name=MONE2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -80 0 0 {name=MONE7
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 20 0 0 {name=MONE8
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 140 0 0 {name=MONE5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 140 0 1 {name=MONE6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=MZERO3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 540 0 0 {name=MZERO4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 0 {name=MZERO1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 660 0 1 {name=MZERO2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 440 0 0 {name=MZERO7
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 540 0 0 {name=MZERO8
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 660 0 0 {name=MZERO5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 1 {name=MZERO6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -80 0 0 {name=l1 sig_type=std_logic lab=SET_ONE}
C {lab_pin.sym} 240 -80 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -140 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 20 0 0 {name=l4 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 240 20 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -30 0 1 {name=l6 sig_type=std_logic lab=ONE_B_STACK}
C {lab_pin.sym} 140 140 0 0 {name=l7 sig_type=std_logic lab=SET_ONE}
C {lab_pin.sym} 240 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 140 0 1 {name=l10 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 400 140 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 80 0 1 {name=l13 sig_type=std_logic lab=ONE_B}
C {lab_pin.sym} 780 -80 0 0 {name=l14 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 880 -80 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -140 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 20 0 0 {name=l17 sig_type=std_logic lab=ONE_B}
C {lab_pin.sym} 880 20 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -30 0 1 {name=l19 sig_type=std_logic lab=ONE_STACK}
C {lab_pin.sym} 780 140 0 0 {name=l20 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 880 140 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 140 0 1 {name=l23 sig_type=std_logic lab=ONE_B}
C {lab_pin.sym} 1040 140 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 80 0 1 {name=l26 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 140 440 0 0 {name=l27 sig_type=std_logic lab=SET_ZERO}
C {lab_pin.sym} 240 440 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 380 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 540 0 0 {name=l30 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 240 540 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 490 0 1 {name=l32 sig_type=std_logic lab=ZERO_B_STACK}
C {lab_pin.sym} 140 660 0 0 {name=l33 sig_type=std_logic lab=SET_ZERO}
C {lab_pin.sym} 240 660 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 720 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 660 0 1 {name=l36 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 400 660 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 720 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l39 sig_type=std_logic lab=ZERO_B}
C {lab_pin.sym} 780 440 0 0 {name=l40 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 880 440 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 380 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 540 0 0 {name=l43 sig_type=std_logic lab=ZERO_B}
C {lab_pin.sym} 880 540 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 490 0 1 {name=l45 sig_type=std_logic lab=ZERO_STACK}
C {lab_pin.sym} 780 660 0 0 {name=l46 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 880 660 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 720 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 660 0 1 {name=l49 sig_type=std_logic lab=ZERO_B}
C {lab_pin.sym} 1040 660 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 720 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 600 0 1 {name=l52 sig_type=std_logic lab=ZERO}
