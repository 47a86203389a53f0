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
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=D dir=in sim_pinnumber=1}
T {D} -115 -47 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=CK dir=in sim_pinnumber=2}
T {CK} -115 -7 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=CKB dir=in sim_pinnumber=3}
T {CKB} -115 33 0 0 0.2 0.2 {}
L 7 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=Q dir=out sim_pinnumber=4}
T {Q} 115 -47 0 1 0.2 0.2 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=5}
T {VDD} 5 -75 0 0 0.2 0.2 {}
L 7 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=6}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -100 0 0 0.2 0.2 {}
