v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLKC dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=CP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=CN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IDLE dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
L 7 -100 -80 -80 -80 {}
T {INP} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {INN} -75 -46 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {CLKC} -75 -6 0 0 0.2 0.2 {}
L 7 80 -80 100 -80 {}
T {CP} 75 -86 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {CN} 75 -46 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
T {IDLE} 75 -6 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
T {VDD} 75 34 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
T {VSS} 75 74 0 1 0.2 0.2 {}
T {@symname} -30 -140 0 0 0.3 0.3 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
