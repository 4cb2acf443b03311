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
B 5 -102.5 -162.5 -97.5 -157.5 {name=CLK dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=EN dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PD dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=WAIT dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DONE0 dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=SAMP dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=SAMPB dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=RST dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=START dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CLKC dir=out}
B 5 97.5 77.5 102.5 82.5 {name=DONE dir=out}
B 5 97.5 117.5 102.5 122.5 {name=VDD dir=inout}
B 5 97.5 157.5 102.5 162.5 {name=VSS dir=inout}
L 7 -100 -160 -80 -160 {}
T {CLK} -75 -166 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
T {EN} -75 -126 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
T {PD} -75 -86 0 0 0.2 0.2 {}
L 7 80 -160 100 -160 {}
T {WAIT} 75 -166 0 1 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {DONE0} -75 -46 0 0 0.2 0.2 {}
L 7 80 -120 100 -120 {}
T {SAMP} 75 -126 0 1 0.2 0.2 {}
L 7 80 -80 100 -80 {}
T {SAMPB} 75 -86 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {RST} 75 -46 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
T {START} 75 -6 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
T {CLKC} 75 34 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
T {DONE} 75 74 0 1 0.2 0.2 {}
L 7 80 120 100 120 {}
T {VDD} 75 114 0 1 0.2 0.2 {}
L 7 80 160 100 160 {}
T {VSS} 75 154 0 1 0.2 0.2 {}
T {@symname} -30 -220 0 0 0.3 0.3 {}
T {@name} 85 -220 0 0 0.2 0.2 {}
