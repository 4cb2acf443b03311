v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling beside the comparator and the window chain. The 1 ohm supply path
alone lets every comparator decision move VDD, and ngspice loses its step there near
metastable decisions.} -80 -140 0 0 0.25 0.25 {}
N -80 0 680 0 {lab=VDD}
N -80 320 680 320 {lab=VSS}
N 80 0 80 160 {lab=VDD}
N 80 220 80 320 {lab=VSS}
N 280 0 280 160 {lab=VDD}
N 280 220 280 320 {lab=VSS}
N 480 0 480 160 {lab=VDD}
N 480 220 480 320 {lab=VSS}
N 680 0 680 160 {lab=VDD}
N 680 220 680 320 {lab=VSS}
C {iopin.sym} -80 0 2 0 {name=p1 lab=VDD}
C {iopin.sym} -80 320 2 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 190 0 0 {name=C1 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {1.25 pF unit, four
give 5 pF, 2 pF is the
least that held every
metastable decision} 90 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 190 0 0 {name=C2 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C1} 290 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 190 0 0 {name=C3 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C1} 490 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 190 0 0 {name=C4 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C1} 690 250 0 0 0.2 0.2 {}
