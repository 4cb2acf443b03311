v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} -40 205 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=in}
T {INP} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=INN dir=in}
T {INN} -75 54 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CLKC dir=in}
T {CLKC} -75 94 0 0 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=CP dir=out}
T {CP} 75 14 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=CN dir=out}
T {CN} 75 54 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=IDLE dir=out}
T {IDLE} 75 94 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=VDD dir=inout}
T {VDD} 75 134 0 1 0.2 0.2 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=VSS dir=inout}
T {VSS} 75 174 0 1 0.2 0.2 {}
