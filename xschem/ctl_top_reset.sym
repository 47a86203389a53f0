v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -60 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
L 7 -140 0 -120 0 {}
L 7 -140 40 -120 40 {}
L 7 -140 80 -120 80 {}
L 7 -140 120 -120 120 {}
L 7 0 -80 0 -60 {}
B 5 137.5 -22.5 142.5 -17.5 {name=P dir=out sim_pinnumber=1}
B 5 137.5 17.5 142.5 22.5 {name=N dir=out sim_pinnumber=2}
B 5 -142.5 -2.5 -137.5 2.5 {name=RST_B dir=in sim_pinnumber=3}
B 5 -142.5 37.5 -137.5 42.5 {name=RST_N_B dir=in sim_pinnumber=4}
B 5 -142.5 77.5 -137.5 82.5 {name=ASSIST_B dir=in sim_pinnumber=5}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=6}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -80 0 0 0.2 0.2 {}
T {P} 115 -27 0 1 0.2 0.2 {}
T {N} 115 13 0 1 0.2 0.2 {}
T {RST_B} -115 -7 0 0 0.2 0.2 {}
T {RST_N_B} -115 33 0 0 0.2 0.2 {}
T {ASSIST_B} -115 73 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
