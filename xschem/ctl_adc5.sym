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
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VIN dir=in sim_pinnumber=1}
T {VIN} -115 -107 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CLK dir=in sim_pinnumber=2}
T {CLK} -115 -67 0 0 0.2 0.2 {}
L 7 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=D4 dir=out sim_pinnumber=3}
T {D4} 115 -107 0 1 0.2 0.2 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=D3 dir=out sim_pinnumber=4}
T {D3} 115 -67 0 1 0.2 0.2 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=D2 dir=out sim_pinnumber=5}
T {D2} 115 -27 0 1 0.2 0.2 {}
L 7 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=D1 dir=out sim_pinnumber=6}
T {D1} 115 13 0 1 0.2 0.2 {}
L 7 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=D0 dir=out sim_pinnumber=7}
T {D0} 115 53 0 1 0.2 0.2 {}
L 7 140 100 120 100 {}
B 5 137.5 97.5 142.5 102.5 {name=DONE dir=out sim_pinnumber=8}
T {DONE} 115 93 0 1 0.2 0.2 {}
L 7 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout sim_pinnumber=9}
T {VDD} 5 -135 0 0 0.2 0.2 {}
L 7 0 160 0 140 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout sim_pinnumber=10}
T {VSS} 5 120 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -160 0 0 0.2 0.2 {}
