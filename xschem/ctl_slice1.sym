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
L 4 -120 -240 120 -240 {}
L 4 120 -240 120 240 {}
L 4 120 240 -120 240 {}
L 4 -120 240 -120 -240 {}
L 7 -140 -200 -120 -200 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=VIN dir=in sim_pinnumber=1}
T {VIN} -115 -207 0 0 0.2 0.2 {}
L 7 -140 -160 -120 -160 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=RST_B dir=in sim_pinnumber=2}
T {RST_B} -115 -167 0 0 0.2 0.2 {}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=ASSIST_B dir=in sim_pinnumber=3}
T {ASSIST_B} -115 -127 0 0 0.2 0.2 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=SAMPLE dir=in sim_pinnumber=4}
T {SAMPLE} -115 -87 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=SAMPLE_B dir=in sim_pinnumber=5}
T {SAMPLE_B} -115 -47 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=HOLD dir=in sim_pinnumber=6}
T {HOLD} -115 -7 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=STROBE dir=in sim_pinnumber=7}
T {STROBE} -115 33 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=CLEAR dir=in sim_pinnumber=8}
T {CLEAR} -115 73 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=Z4 dir=in sim_pinnumber=9}
T {Z4} -115 113 0 0 0.2 0.2 {}
L 7 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=Z3 dir=in sim_pinnumber=10}
T {Z3} -115 153 0 0 0.2 0.2 {}
L 7 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=Z2 dir=in sim_pinnumber=11}
T {Z2} -115 193 0 0 0.2 0.2 {}
L 7 140 -200 120 -200 {}
B 5 137.5 -202.5 142.5 -197.5 {name=ONE dir=out sim_pinnumber=12}
T {ONE} 115 -207 0 1 0.2 0.2 {}
L 7 140 -160 120 -160 {}
B 5 137.5 -162.5 142.5 -157.5 {name=ZERO dir=out sim_pinnumber=13}
T {ZERO} 115 -167 0 1 0.2 0.2 {}
L 7 140 -120 120 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=VALID dir=out sim_pinnumber=14}
T {VALID} 115 -127 0 1 0.2 0.2 {}
L 7 0 -260 0 -240 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=VDD dir=inout sim_pinnumber=15}
T {VDD} 5 -235 0 0 0.2 0.2 {}
L 7 0 260 0 240 {}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout sim_pinnumber=16}
T {VSS} 5 220 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -260 0 0 0.2 0.2 {}
