v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 pF critically damps the 2 x (20 ohm + 1 nH) of the bench reference.
Bottom plates on VREFN, the quiet side.} -80 -100 0 0 0.25 0.25 {}
N -80 0 680 0 {lab=VREFP}
N -80 320 680 320 {lab=VREFN}
N 80 0 80 130 {lab=VREFP}
N 80 190 80 320 {lab=VREFN}
N 280 0 280 130 {lab=VREFP}
N 280 190 280 320 {lab=VREFN}
N 480 0 480 130 {lab=VREFP}
N 480 190 480 320 {lab=VREFN}
N 680 0 680 130 {lab=VREFP}
N 680 190 680 320 {lab=VREFN}
C {iopin.sym} -80 0 2 0 {name=p1 lab=VREFP}
C {iopin.sym} -80 320 2 0 {name=p2 lab=VREFN}
C {sg13g2_pr/cap_cmim.sym} 80 160 0 0 {name=C1 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {1.25 pF unit,
four give 5 pF} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 160 0 0 {name=C2 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C1} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 160 0 0 {name=C3 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C1} 490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 160 0 0 {name=C4 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C1} 690 240 0 0 0.2 0.2 {}
