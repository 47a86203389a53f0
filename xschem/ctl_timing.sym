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
L 4 -120 -360 120 -360 {}
L 4 120 -360 120 360 {}
L 4 120 360 -120 360 {}
L 4 -120 360 -120 -360 {}
L 7 -140 -320 -120 -320 {}
B 5 -142.5 -322.5 -137.5 -317.5 {name=CLK dir=in sim_pinnumber=1}
T {CLK} -115 -327 0 0 0.2 0.2 {}
L 7 -140 -280 -120 -280 {}
B 5 -142.5 -282.5 -137.5 -277.5 {name=VALID4 dir=in sim_pinnumber=2}
T {VALID4} -115 -287 0 0 0.2 0.2 {}
L 7 -140 -240 -120 -240 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=VALID3 dir=in sim_pinnumber=3}
T {VALID3} -115 -247 0 0 0.2 0.2 {}
L 7 -140 -200 -120 -200 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=VALID2 dir=in sim_pinnumber=4}
T {VALID2} -115 -207 0 0 0.2 0.2 {}
L 7 -140 -160 -120 -160 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=VALID1 dir=in sim_pinnumber=5}
T {VALID1} -115 -167 0 0 0.2 0.2 {}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=ONE4 dir=in sim_pinnumber=6}
T {ONE4} -115 -127 0 0 0.2 0.2 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=ONE3 dir=in sim_pinnumber=7}
T {ONE3} -115 -87 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ONE2 dir=in sim_pinnumber=8}
T {ONE2} -115 -47 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ONE1 dir=in sim_pinnumber=9}
T {ONE1} -115 -7 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ONE0 dir=in sim_pinnumber=10}
T {ONE0} -115 33 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=ZERO0 dir=in sim_pinnumber=11}
T {ZERO0} -115 73 0 0 0.2 0.2 {}
L 7 140 -320 120 -320 {}
B 5 137.5 -322.5 142.5 -317.5 {name=RST_B dir=out sim_pinnumber=12}
T {RST_B} 115 -327 0 1 0.2 0.2 {}
L 7 140 -280 120 -280 {}
B 5 137.5 -282.5 142.5 -277.5 {name=ASSIST_B dir=out sim_pinnumber=13}
T {ASSIST_B} 115 -287 0 1 0.2 0.2 {}
L 7 140 -240 120 -240 {}
B 5 137.5 -242.5 142.5 -237.5 {name=SAMPLE dir=out sim_pinnumber=14}
T {SAMPLE} 115 -247 0 1 0.2 0.2 {}
L 7 140 -200 120 -200 {}
B 5 137.5 -202.5 142.5 -197.5 {name=SAMPLE_B dir=out sim_pinnumber=15}
T {SAMPLE_B} 115 -207 0 1 0.2 0.2 {}
L 7 140 -160 120 -160 {}
B 5 137.5 -162.5 142.5 -157.5 {name=HOLD dir=out sim_pinnumber=16}
T {HOLD} 115 -167 0 1 0.2 0.2 {}
L 7 140 -120 120 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=CLEAR dir=out sim_pinnumber=17}
T {CLEAR} 115 -127 0 1 0.2 0.2 {}
L 7 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=STROBE4 dir=out sim_pinnumber=18}
T {STROBE4} 115 -87 0 1 0.2 0.2 {}
L 7 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=STROBE3 dir=out sim_pinnumber=19}
T {STROBE3} 115 -47 0 1 0.2 0.2 {}
L 7 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=STROBE2 dir=out sim_pinnumber=20}
T {STROBE2} 115 -7 0 1 0.2 0.2 {}
L 7 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=STROBE1 dir=out sim_pinnumber=21}
T {STROBE1} 115 33 0 1 0.2 0.2 {}
L 7 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=STROBE0 dir=out sim_pinnumber=22}
T {STROBE0} 115 73 0 1 0.2 0.2 {}
L 7 140 120 120 120 {}
B 5 137.5 117.5 142.5 122.5 {name=D4 dir=out sim_pinnumber=23}
T {D4} 115 113 0 1 0.2 0.2 {}
L 7 140 160 120 160 {}
B 5 137.5 157.5 142.5 162.5 {name=D3 dir=out sim_pinnumber=24}
T {D3} 115 153 0 1 0.2 0.2 {}
L 7 140 200 120 200 {}
B 5 137.5 197.5 142.5 202.5 {name=D2 dir=out sim_pinnumber=25}
T {D2} 115 193 0 1 0.2 0.2 {}
L 7 140 240 120 240 {}
B 5 137.5 237.5 142.5 242.5 {name=D1 dir=out sim_pinnumber=26}
T {D1} 115 233 0 1 0.2 0.2 {}
L 7 140 280 120 280 {}
B 5 137.5 277.5 142.5 282.5 {name=D0 dir=out sim_pinnumber=27}
T {D0} 115 273 0 1 0.2 0.2 {}
L 7 140 320 120 320 {}
B 5 137.5 317.5 142.5 322.5 {name=DONE dir=out sim_pinnumber=28}
T {DONE} 115 313 0 1 0.2 0.2 {}
L 7 0 -380 0 -360 {}
B 5 -2.5 -382.5 2.5 -377.5 {name=VDD dir=inout sim_pinnumber=29}
T {VDD} 5 -355 0 0 0.2 0.2 {}
L 7 0 380 0 360 {}
B 5 -2.5 377.5 2.5 382.5 {name=VSS dir=inout sim_pinnumber=30}
T {VSS} 5 340 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -380 0 0 0.2 0.2 {}
