v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.25 pF across the pins takes the charge of a DAC step. 6.25 pF behind about 46 ohm of rppd
damps the loop of any board source from 1 ohm and 3 nH to 20 ohm and 1 nH a pin.
Bottom plates on VREFN, the quiet side.} -80 -140 0 0 0.25 0.25 {}
N -80 0 280 0 {lab=VREFP}
N -80 320 1080 320 {lab=VREFN}
N 80 0 80 160 {lab=VREFP}
N 80 220 80 320 {lab=VREFN}
N 280 0 280 40 {lab=VREFP}
N 280 100 280 130 {lab=damp}
N 280 130 1080 130 {lab=damp}
N 280 130 280 160 {lab=damp}
N 480 130 480 160 {lab=damp}
N 680 130 680 160 {lab=damp}
N 880 130 880 160 {lab=damp}
N 1080 130 1080 160 {lab=damp}
N 280 220 280 320 {lab=VREFN}
N 480 220 480 320 {lab=VREFN}
N 680 220 680 320 {lab=VREFN}
N 880 220 880 320 {lab=VREFN}
N 1080 220 1080 320 {lab=VREFN}
C {iopin.sym} -80 0 2 0 {name=p1 lab=VREFP}
C {iopin.sym} -80 320 2 0 {name=p2 lab=VREFN}
C {sg13g2_pr/cap_cmim.sym} 80 190 0 0 {name=C1 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {1.25 pF unit,
takes the step} 90 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 70 0 0 {name=R1 w=6e-6 l=0.8e-6 model=rppd body=VREFN spiceprefix=X b=0 m=1}
T {damping: near sqrt(L/C) of the 1 ohm,
3 nH source, wide for the step current} 440 20 0 0 0.2 0.2 {}
C {lab_wire.sym} 1000 130 0 0 {name=l1 lab=damp}
C {sg13g2_pr/cap_cmim.sym} 280 190 0 0 {name=C2 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {damping branch: five
units, few enough for
a 20 ohm source to
recharge in time} 290 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 190 0 0 {name=C3 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C2} 490 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 190 0 0 {name=C4 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C2} 690 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 190 0 0 {name=C5 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C2} 890 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 190 0 0 {name=C6 model=cap_cmim w=28.8e-6 l=28.8e-6 m=1 spiceprefix=X}
T {matches C2} 1090 250 0 0 0.2 0.2 {}
