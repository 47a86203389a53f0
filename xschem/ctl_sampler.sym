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
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
L 7 120 0 140 0 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VIN dir=in sim_pinnumber=1}
B 5 137.5 -2.5 142.5 2.5 {name=BA dir=out sim_pinnumber=2}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SAMPLE dir=in sim_pinnumber=3}
B 5 -142.5 17.5 -137.5 22.5 {name=SAMPLE_B dir=in sim_pinnumber=4}
B 5 -142.5 57.5 -137.5 62.5 {name=HOLD dir=in sim_pinnumber=5}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=6}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=7}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {VIN} -115 -67 0 0 0.2 0.2 {}
T {BA} 115 -7 0 1 0.2 0.2 {}
T {SAMPLE} -115 -27 0 0 0.2 0.2 {}
T {SAMPLE_B} -115 13 0 0 0.2 0.2 {}
T {HOLD} -115 53 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
