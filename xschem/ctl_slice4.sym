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
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 7 -140 -140 -120 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VIN dir=in sim_pinnumber=1}
T {VIN} -115 -147 0 0 0.2 0.2 {}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=RST_B dir=in sim_pinnumber=2}
T {RST_B} -115 -107 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ASSIST_B dir=in sim_pinnumber=3}
T {ASSIST_B} -115 -67 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SAMPLE dir=in sim_pinnumber=4}
T {SAMPLE} -115 -27 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=SAMPLE_B dir=in sim_pinnumber=5}
T {SAMPLE_B} -115 13 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=HOLD dir=in sim_pinnumber=6}
T {HOLD} -115 53 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=STROBE dir=in sim_pinnumber=7}
T {STROBE} -115 93 0 0 0.2 0.2 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=CLEAR dir=in sim_pinnumber=8}
T {CLEAR} -115 133 0 0 0.2 0.2 {}
L 7 140 -140 120 -140 {}
B 5 137.5 -142.5 142.5 -137.5 {name=ONE dir=out sim_pinnumber=9}
T {ONE} 115 -147 0 1 0.2 0.2 {}
L 7 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=ZERO dir=out sim_pinnumber=10}
T {ZERO} 115 -107 0 1 0.2 0.2 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=VALID dir=out sim_pinnumber=11}
T {VALID} 115 -67 0 1 0.2 0.2 {}
L 7 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout sim_pinnumber=12}
T {VDD} 5 -175 0 0 0.2 0.2 {}
L 7 0 200 0 180 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout sim_pinnumber=13}
T {VSS} 5 160 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -200 0 0 0.2 0.2 {}
