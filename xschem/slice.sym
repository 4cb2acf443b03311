v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -190 80 -190 {}
L 4 -80 190 80 190 {}
L 4 -80 -190 -80 190 {}
L 4 80 -190 80 190 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=CP dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=CN dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IDLE dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ENI dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=ENO dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=RST dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=WAIT dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=LP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=LN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=LPB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=LNB dir=out}
B 5 97.5 77.5 102.5 82.5 {name=D dir=out}
B 5 97.5 117.5 102.5 122.5 {name=VDD dir=inout}
B 5 97.5 157.5 102.5 162.5 {name=VSS dir=inout}
L 7 -100 -160 -80 -160 {}
T {CP} -75 -166 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
T {CN} -75 -126 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
T {IDLE} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {ENI} -75 -46 0 0 0.2 0.2 {}
L 7 80 -160 100 -160 {}
T {ENO} 75 -166 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {RST} -75 -6 0 0 0.2 0.2 {}
L 7 80 -120 100 -120 {}
T {WAIT} 75 -126 0 1 0.2 0.2 {}
L 7 80 -80 100 -80 {}
T {LP} 75 -86 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {LN} 75 -46 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
T {LPB} 75 -6 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
T {LNB} 75 34 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
T {D} 75 74 0 1 0.2 0.2 {}
L 7 80 120 100 120 {}
T {VDD} 75 114 0 1 0.2 0.2 {}
L 7 80 160 100 160 {}
T {VSS} 75 154 0 1 0.2 0.2 {}
T {@symname} -30 -220 0 0 0.3 0.3 {}
T {@name} 85 -220 0 0 0.2 0.2 {}
