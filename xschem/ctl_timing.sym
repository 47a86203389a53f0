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
L 4 -120 -340 120 -340 {}
L 4 120 -340 120 340 {}
L 4 120 340 -120 340 {}
L 4 -120 340 -120 -340 {}
L 7 -140 -300 -120 -300 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=CLK dir=in sim_pinnumber=1}
T {CLK} -115 -307 0 0 0.2 0.2 {}
L 7 -140 -260 -120 -260 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=VALID4 dir=in sim_pinnumber=2}
T {VALID4} -115 -267 0 0 0.2 0.2 {}
L 7 -140 -220 -120 -220 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=VALID3 dir=in sim_pinnumber=3}
T {VALID3} -115 -227 0 0 0.2 0.2 {}
L 7 -140 -180 -120 -180 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=VALID2 dir=in sim_pinnumber=4}
T {VALID2} -115 -187 0 0 0.2 0.2 {}
L 7 -140 -140 -120 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VALID1 dir=in sim_pinnumber=5}
T {VALID1} -115 -147 0 0 0.2 0.2 {}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=ONE4 dir=in sim_pinnumber=6}
T {ONE4} -115 -107 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ONE3 dir=in sim_pinnumber=7}
T {ONE3} -115 -67 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ONE2 dir=in sim_pinnumber=8}
T {ONE2} -115 -27 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ONE1 dir=in sim_pinnumber=9}
T {ONE1} -115 13 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ONE0 dir=in sim_pinnumber=10}
T {ONE0} -115 53 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=ZERO0 dir=in sim_pinnumber=11}
T {ZERO0} -115 93 0 0 0.2 0.2 {}
L 7 140 -300 120 -300 {}
B 5 137.5 -302.5 142.5 -297.5 {name=RST_B dir=out sim_pinnumber=12}
T {RST_B} 115 -307 0 1 0.2 0.2 {}
L 7 140 -260 120 -260 {}
B 5 137.5 -262.5 142.5 -257.5 {name=SAMPLE dir=out sim_pinnumber=13}
T {SAMPLE} 115 -267 0 1 0.2 0.2 {}
L 7 140 -220 120 -220 {}
B 5 137.5 -222.5 142.5 -217.5 {name=SAMPLE_B dir=out sim_pinnumber=14}
T {SAMPLE_B} 115 -227 0 1 0.2 0.2 {}
L 7 140 -180 120 -180 {}
B 5 137.5 -182.5 142.5 -177.5 {name=HOLD dir=out sim_pinnumber=15}
T {HOLD} 115 -187 0 1 0.2 0.2 {}
L 7 140 -140 120 -140 {}
B 5 137.5 -142.5 142.5 -137.5 {name=CLEAR dir=out sim_pinnumber=16}
T {CLEAR} 115 -147 0 1 0.2 0.2 {}
L 7 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=STROBE4 dir=out sim_pinnumber=17}
T {STROBE4} 115 -107 0 1 0.2 0.2 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=STROBE3 dir=out sim_pinnumber=18}
T {STROBE3} 115 -67 0 1 0.2 0.2 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=STROBE2 dir=out sim_pinnumber=19}
T {STROBE2} 115 -27 0 1 0.2 0.2 {}
L 7 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=STROBE1 dir=out sim_pinnumber=20}
T {STROBE1} 115 13 0 1 0.2 0.2 {}
L 7 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=STROBE0 dir=out sim_pinnumber=21}
T {STROBE0} 115 53 0 1 0.2 0.2 {}
L 7 140 100 120 100 {}
B 5 137.5 97.5 142.5 102.5 {name=D4 dir=out sim_pinnumber=22}
T {D4} 115 93 0 1 0.2 0.2 {}
L 7 140 140 120 140 {}
B 5 137.5 137.5 142.5 142.5 {name=D3 dir=out sim_pinnumber=23}
T {D3} 115 133 0 1 0.2 0.2 {}
L 7 140 180 120 180 {}
B 5 137.5 177.5 142.5 182.5 {name=D2 dir=out sim_pinnumber=24}
T {D2} 115 173 0 1 0.2 0.2 {}
L 7 140 220 120 220 {}
B 5 137.5 217.5 142.5 222.5 {name=D1 dir=out sim_pinnumber=25}
T {D1} 115 213 0 1 0.2 0.2 {}
L 7 140 260 120 260 {}
B 5 137.5 257.5 142.5 262.5 {name=D0 dir=out sim_pinnumber=26}
T {D0} 115 253 0 1 0.2 0.2 {}
L 7 140 300 120 300 {}
B 5 137.5 297.5 142.5 302.5 {name=DONE dir=out sim_pinnumber=27}
T {DONE} 115 293 0 1 0.2 0.2 {}
L 7 0 -360 0 -340 {}
B 5 -2.5 -362.5 2.5 -357.5 {name=VDD dir=inout sim_pinnumber=28}
T {VDD} 5 -335 0 0 0.2 0.2 {}
L 7 0 360 0 340 {}
B 5 -2.5 357.5 2.5 362.5 {name=VSS dir=inout sim_pinnumber=29}
T {VSS} 5 320 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -360 0 0 0.2 0.2 {}
