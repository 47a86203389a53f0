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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 40 -80 40 {}
L 7 80 -80 100 -80 {}
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
L 7 80 80 100 80 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
L 4 -80 30 -70 40 {}
L 4 -70 40 -80 50 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in sim_pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=STROBE dir=in sim_pinnumber=3}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTP dir=out sim_pinnumber=4}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTN dir=out sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=ONE dir=out sim_pinnumber=6}
B 5 97.5 37.5 102.5 42.5 {name=ZERO dir=out sim_pinnumber=7}
B 5 97.5 77.5 102.5 82.5 {name=VALID dir=out sim_pinnumber=8}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout sim_pinnumber=9}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout sim_pinnumber=10}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -140 0 0 0.2 0.2 {}
T {INP} -75 -67 0 0 0.2 0.2 {}
T {INN} -75 -27 0 0 0.2 0.2 {}
T {STROBE} -65 33 0 0 0.2 0.2 {}
T {OUTP} 75 -87 0 1 0.2 0.2 {}
T {OUTN} 75 -47 0 1 0.2 0.2 {}
T {ONE} 75 -7 0 1 0.2 0.2 {}
T {ZERO} 75 33 0 1 0.2 0.2 {}
T {VALID} 75 73 0 1 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
