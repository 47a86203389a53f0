v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VIN dir=in sim_pinnumber=1}
T {VIN} -115 -127 0 0 0.2 0.2 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=RST_B dir=in sim_pinnumber=2}
T {RST_B} -115 -87 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=SAMPLE dir=in sim_pinnumber=3}
T {SAMPLE} -115 -47 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=SAMPLE_B dir=in sim_pinnumber=4}
T {SAMPLE_B} -115 -7 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=HOLD dir=in sim_pinnumber=5}
T {HOLD} -115 33 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=STROBE dir=in sim_pinnumber=6}
T {STROBE} -115 73 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=CLEAR dir=in sim_pinnumber=7}
T {CLEAR} -115 113 0 0 0.2 0.2 {}
L 7 140 -120 120 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=ONE dir=out sim_pinnumber=8}
T {ONE} 115 -127 0 1 0.2 0.2 {}
L 7 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=ZERO dir=out sim_pinnumber=9}
T {ZERO} 115 -87 0 1 0.2 0.2 {}
L 7 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=VALID dir=out sim_pinnumber=10}
T {VALID} 115 -47 0 1 0.2 0.2 {}
L 7 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout sim_pinnumber=11}
T {VDD} 5 -155 0 0 0.2 0.2 {}
L 7 0 180 0 160 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout sim_pinnumber=12}
T {VSS} 5 140 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -180 0 0 0.2 0.2 {}
