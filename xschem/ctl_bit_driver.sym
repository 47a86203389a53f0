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
L 7 -140 0 -120 0 {}
L 7 120 0 140 0 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IN dir=in sim_pinnumber=1}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out sim_pinnumber=2}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -80 0 0 0.2 0.2 {}
T {IN} -115 -7 0 0 0.2 0.2 {}
T {OUT} 115 -7 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
