v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=VOUT dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SAMP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SAMPB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VDD dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 7 -100 -60 -80 -60 {}
T {VIN} -75 -66 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
T {VOUT} 75 -66 0 1 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {SAMP} -75 -26 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {SAMPB} -75 14 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {PD} -75 54 0 0 0.2 0.2 {}
L 7 80 -20 100 -20 {}
T {VDD} 75 -26 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
