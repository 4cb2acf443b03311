v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDD dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 7 80 -20 100 -20 {}
T {VDD} 75 -26 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
