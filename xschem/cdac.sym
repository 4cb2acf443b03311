v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 370 60 370 {}
L 4 -60 -10 -60 370 {}
L 4 60 -10 60 370 {}
T {@symname} -40 375 0 0 0.3 0.3 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=TOP dir=inout}
L 4 60 0 80 0 {}
T {TOP} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=BP9 dir=in}
L 4 -80 0 -60 0 {}
T {BP9} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BN9 dir=in}
L 4 -80 20 -60 20 {}
T {BN9} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=BP8 dir=in}
L 4 -80 40 -60 40 {}
T {BP8} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=BN8 dir=in}
L 4 -80 60 -60 60 {}
T {BN8} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=BP7 dir=in}
L 4 -80 80 -60 80 {}
T {BP7} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=BN7 dir=in}
L 4 -80 100 -60 100 {}
T {BN7} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=BP6 dir=in}
L 4 -80 120 -60 120 {}
T {BP6} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=BN6 dir=in}
L 4 -80 140 -60 140 {}
T {BN6} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=BP5 dir=in}
L 4 -80 160 -60 160 {}
T {BP5} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=BN5 dir=in}
L 4 -80 180 -60 180 {}
T {BN5} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=BP4 dir=in}
L 4 -80 200 -60 200 {}
T {BP4} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=BN4 dir=in}
L 4 -80 220 -60 220 {}
T {BN4} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=BP3 dir=in}
L 4 -80 240 -60 240 {}
T {BP3} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=BN3 dir=in}
L 4 -80 260 -60 260 {}
T {BN3} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=BP2 dir=in}
L 4 -80 280 -60 280 {}
T {BP2} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=BN2 dir=in}
L 4 -80 300 -60 300 {}
T {BN2} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=BP1 dir=in}
L 4 -80 320 -60 320 {}
T {BP1} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=VREFN dir=in}
L 4 -80 340 -60 340 {}
T {VREFN} -55 334 0 0 0.2 0.2 {}
