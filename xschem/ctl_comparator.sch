v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 80 -180 0 0 0.4 0.4 {}
T {metastability filter and output buffers} 1240 -180 0 0 0.4 0.4 {}
T {valid} 2000 -180 0 0 0.4 0.4 {}
T {ports} -320 -180 0 0 0.4 0.4 {}
N 530 600 490 600 {}
N 570 600 590 600 {}
N 570 630 570 670 {}
N 570 570 570 545 {}
N 570 545 570 520 {}
N 570 545 610 545 {}
N 0 -80 1040 -80 {}
N 420 -30 420 -80 {}
N 420 0 400 0 {}
N 280 -30 280 -80 {}
N 280 0 300 0 {}
N 60 -30 60 -80 {}
N 60 0 80 0 {}
N 420 460 440 460 {}
N 420 330 440 330 {}
N 420 200 400 200 {}
N 280 30 280 80 {}
N 280 80 420 80 {}
N 420 30 420 80 {}
N 420 80 420 120 {}
N 420 120 420 170 {}
N 420 120 380 120 {}
N 240 0 200 0 {}
N 460 0 460 100 {}
N 460 100 460 200 {}
N 460 100 500 100 {}
N 420 230 420 265 {}
N 420 265 420 300 {}
N 420 265 460 265 {}
N 60 30 60 70 {}
N 20 0 -20 0 {}
N 380 330 340 330 {}
N 420 360 420 395 {}
N 420 395 420 430 {}
N 420 395 460 395 {}
N 380 460 340 460 {}
N 420 490 420 520 {}
N 420 520 570 520 {}
N 680 -30 680 -80 {}
N 680 0 700 0 {}
N 820 -30 820 -80 {}
N 820 0 800 0 {}
N 1040 -30 1040 -80 {}
N 1040 0 1020 0 {}
N 680 460 660 460 {}
N 680 330 660 330 {}
N 680 200 700 200 {}
N 820 30 820 80 {}
N 820 80 680 80 {}
N 680 30 680 80 {}
N 680 80 680 120 {}
N 680 120 680 170 {}
N 680 120 720 120 {}
N 860 0 900 0 {}
N 640 0 640 100 {}
N 640 100 640 200 {}
N 640 100 600 100 {}
N 680 230 680 265 {}
N 680 265 680 300 {}
N 680 265 640 265 {}
N 1040 30 1040 70 {}
N 1080 0 1120 0 {}
N 720 330 760 330 {}
N 680 360 680 395 {}
N 680 395 680 430 {}
N 680 395 640 395 {}
N 720 460 760 460 {}
N 680 490 680 520 {}
N 680 520 570 520 {}
N 1320 0 1340 0 {}
N 1320 120 1340 120 {}
N 1320 -30 1320 -60 {}
N 1320 150 1320 180 {}
N 1280 0 1280 60 {}
N 1280 60 1280 120 {}
N 1320 30 1320 60 {}
N 1320 60 1320 90 {}
N 1280 60 1240 60 {}
N 1540 0 1560 0 {}
N 1540 120 1560 120 {}
N 1540 -30 1540 -60 {}
N 1540 150 1540 180 {}
N 1500 0 1500 60 {}
N 1500 60 1500 120 {}
N 1540 30 1540 60 {}
N 1540 60 1540 90 {}
N 1320 60 1380 60 {}
N 1380 60 1500 60 {}
N 1760 0 1780 0 {}
N 1760 120 1780 120 {}
N 1760 -30 1760 -60 {}
N 1760 150 1760 180 {}
N 1720 0 1720 60 {}
N 1720 60 1720 120 {}
N 1760 30 1760 60 {}
N 1760 60 1760 90 {}
N 1540 60 1600 60 {}
N 1600 60 1720 60 {}
N 1760 60 1820 60 {}
N 1320 340 1340 340 {}
N 1320 460 1340 460 {}
N 1320 310 1320 280 {}
N 1320 490 1320 520 {}
N 1280 340 1280 400 {}
N 1280 400 1280 460 {}
N 1320 370 1320 400 {}
N 1320 400 1320 430 {}
N 1280 400 1240 400 {}
N 1540 340 1560 340 {}
N 1540 460 1560 460 {}
N 1540 310 1540 280 {}
N 1540 490 1540 520 {}
N 1500 340 1500 400 {}
N 1500 400 1500 460 {}
N 1540 370 1540 400 {}
N 1540 400 1540 430 {}
N 1320 400 1380 400 {}
N 1380 400 1500 400 {}
N 1760 340 1780 340 {}
N 1760 460 1780 460 {}
N 1760 310 1760 280 {}
N 1760 490 1760 520 {}
N 1720 340 1720 400 {}
N 1720 400 1720 460 {}
N 1760 370 1760 400 {}
N 1760 400 1760 430 {}
N 1540 400 1600 400 {}
N 1600 400 1720 400 {}
N 1760 400 1820 400 {}
N 2060 -30 2060 -60 {}
N 2060 0 2080 0 {}
N 2260 -30 2260 -60 {}
N 2260 0 2240 0 {}
N 2060 200 2080 200 {}
N 2060 320 2080 320 {}
N 2060 30 2060 80 {}
N 2060 80 2060 170 {}
N 2260 30 2260 80 {}
N 2260 80 2060 80 {}
N 2260 80 2300 80 {}
N 2060 230 2060 260 {}
N 2060 260 2060 290 {}
N 2060 260 2100 260 {}
N 2060 350 2060 380 {}
N 2020 0 1980 0 {}
N 2020 200 1980 200 {}
N 2300 0 2340 0 {}
N 2020 320 1980 320 {}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 0 0 0 {name=p3 lab=STROBE}
C {opin.sym} -240 40 0 0 {name=p4 lab=OUTP}
C {opin.sym} -240 80 0 0 {name=p5 lab=OUTN}
C {opin.sym} -240 120 0 0 {name=p6 lab=ONE}
C {opin.sym} -240 160 0 0 {name=p7 lab=ZERO}
C {opin.sym} -240 200 0 0 {name=p8 lab=VALID}
C {iopin.sym} -200 240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 600 0 0 {name=MT
l=0.5u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 460 0 0 {name=M1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 460 0 1 {name=M2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 330 0 0 {name=MI1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 330 0 1 {name=MI2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 1 {name=MN1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 200 0 0 {name=MN2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 1 {name=MP1
l=0.75u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=MP2
l=0.75u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MR1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 1 {name=MR2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=MR3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 0 0 1 {name=MR4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MF1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 120 0 0 {name=MF2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 340 0 0 {name=MF3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 460 0 0 {name=MF4
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 120 0 0 {name=MB1N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MB1P
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 120 0 0 {name=MB2N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 0 0 0 {name=MB2P
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 460 0 0 {name=MB3N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 340 0 0 {name=MB3P
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 460 0 0 {name=MB4N
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 340 0 0 {name=MB4P
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 0 0 0 {name=MV1P
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 0 0 1 {name=MV2P
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 200 0 0 {name=MV1N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 320 0 0 {name=MV2N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 490 600 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 600 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 670 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 545 0 1 {name=l4 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 460 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 330 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 120 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 0 0 0 {name=l12 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 500 100 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 460 265 0 1 {name=l14 sig_type=std_logic lab=RINP}
C {lab_pin.sym} 60 70 0 0 {name=l15 sig_type=std_logic lab=RINP}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 340 330 0 0 {name=l17 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 460 395 0 1 {name=l18 sig_type=std_logic lab=DINP}
C {lab_pin.sym} 340 460 0 0 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 460 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 330 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 200 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 120 0 1 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 0 0 1 {name=l27 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 600 100 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 265 0 0 {name=l29 sig_type=std_logic lab=RINN}
C {lab_pin.sym} 1040 70 0 0 {name=l30 sig_type=std_logic lab=RINN}
C {lab_pin.sym} 1120 0 0 1 {name=l31 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 760 330 0 1 {name=l32 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 640 395 0 0 {name=l33 sig_type=std_logic lab=DINN}
C {lab_pin.sym} 760 460 0 1 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 -80 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 120 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -60 0 0 {name=l38 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1320 180 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 60 0 0 {name=l40 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1560 0 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 120 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -60 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 180 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 60 0 1 {name=l45 sig_type=std_logic lab=FONE}
C {lab_pin.sym} 1780 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 120 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -60 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 180 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 60 0 1 {name=l50 sig_type=std_logic lab=ONEB}
C {lab_pin.sym} 1820 60 0 1 {name=l51 sig_type=std_logic lab=ONE}
C {lab_pin.sym} 1340 340 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 460 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 280 0 0 {name=l54 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1320 520 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 400 0 0 {name=l56 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1560 340 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 460 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 280 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 400 0 1 {name=l61 sig_type=std_logic lab=FZERO}
C {lab_pin.sym} 1780 340 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 460 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 280 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 520 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 400 0 1 {name=l66 sig_type=std_logic lab=ZEROB}
C {lab_pin.sym} 1820 400 0 1 {name=l67 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 2060 -60 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -60 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 0 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 320 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 80 0 1 {name=l74 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2100 260 0 1 {name=l75 sig_type=std_logic lab=NV}
C {lab_pin.sym} 2060 380 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l77 sig_type=std_logic lab=ONEB}
C {lab_pin.sym} 1980 200 0 0 {name=l78 sig_type=std_logic lab=ONEB}
C {lab_pin.sym} 2340 0 0 1 {name=l79 sig_type=std_logic lab=ZEROB}
C {lab_pin.sym} 1980 320 0 0 {name=l80 sig_type=std_logic lab=ZEROB}
