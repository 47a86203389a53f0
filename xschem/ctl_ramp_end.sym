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
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IN dir=in sim_pinnumber=1}
T {IN} -115 -27 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=OPEN dir=in sim_pinnumber=2}
T {OPEN} -115 13 0 0 0.2 0.2 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=OUT dir=out sim_pinnumber=3}
T {OUT} 115 -27 0 1 0.2 0.2 {}
L 7 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=4}
T {VDD} 5 -55 0 0 0.2 0.2 {}
L 7 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=5}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -80 0 0 0.2 0.2 {}
