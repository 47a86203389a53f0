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
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 120 40 -120 40 {}
L 4 -120 40 -120 -40 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IN dir=in sim_pinnumber=1}
T {IN} -115 -7 0 0 0.2 0.2 {}
L 7 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out sim_pinnumber=2}
T {OUT} 115 -7 0 1 0.2 0.2 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=3}
T {VDD} 5 -35 0 0 0.2 0.2 {}
L 7 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=4}
T {VSS} 5 20 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -60 0 0 0.2 0.2 {}
