v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -460 100 0 0 {name=p1 lab=IN}
C {opin.sym} -460 140 0 0 {name=p2 lab=OUT}
C {iopin.sym} -460 180 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -460 220 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -460 260 0 0 {name=p5 lab=VDD}
C {iopin.sym} -460 300 0 0 {name=p6 lab=VSS}
T {stages 1 and 2} -80 -150 0 0 0.4 0.4 {}
T {output stage} 620 -150 0 0 0.4 0.4 {}
T {pmos source and well sit on vrefp, so a gate at vdd
holds it off and gate to drain never exceeds vdd} 620 -100 0 0 0.25 0.25 {}
N -100 0 410 0 {}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=VDD}
N -100 520 810 520 {}
C {lab_pin.sym} -100 520 0 0 {name=l2 lab=VSS}
N 20 160 20 0 {}
N 20 190 110 190 {}
N 110 190 110 0 {}
N 320 160 320 0 {}
N 320 190 410 190 {}
N 410 190 410 0 {}
N 20 360 20 520 {}
N 20 330 110 330 {}
N 110 330 110 520 {}
N 320 360 320 520 {}
N 320 330 410 330 {}
N 410 330 410 520 {}
T {first stage, small
load on the slice} 120 200 0 0 0.15 0.15 {}
T {first stage, small
load on the slice} 120 340 0 0 0.15 0.15 {}
T {taper about 5} 420 200 0 0 0.15 0.15 {}
T {taper about 5} 420 340 0 0 0.15 0.15 {}
T {about 200 ohm at ss_cold
with 1 V gate drive} 820 200 0 0 0.15 0.15 {}
T {about 200 ohm
at ss_cold} 820 340 0 0 0.15 0.15 {}
N 660 100 810 100 {}
C {lab_pin.sym} 660 100 0 0 {name=l3 lab=VREFP}
N 720 160 720 100 {}
N 720 190 810 190 {}
N 810 190 810 100 {}
N 660 420 720 420 {}
C {lab_pin.sym} 660 420 0 0 {name=l4 lab=VREFN}
N 720 360 720 420 {}
N 720 330 810 330 {}
N 810 330 810 520 {}
N -100 260 -60 260 {}
C {lab_pin.sym} -100 260 0 0 {name=l5 lab=IN}
N -60 190 -60 260 {}
N -60 260 -60 330 {}
N -60 190 -20 190 {}
N -60 330 -20 330 {}
N 240 190 240 260 {}
N 240 260 240 330 {}
N 240 190 280 190 {}
N 240 330 280 330 {}
N 640 190 640 260 {}
N 640 260 640 330 {}
N 640 190 680 190 {}
N 640 330 680 330 {}
N 20 220 20 260 {}
N 20 260 20 300 {}
N 20 260 180 260 {}
N 180 260 240 260 {}
C {lab_wire.sym} 180 260 0 0 {name=l6 lab=one}
N 320 220 320 260 {}
N 320 260 320 300 {}
N 320 260 580 260 {}
N 580 260 640 260 {}
C {lab_wire.sym} 580 260 0 0 {name=l7 lab=two}
N 720 220 720 260 {}
N 720 260 720 300 {}
N 720 260 860 260 {}
C {lab_pin.sym} 860 260 0 1 {name=l8 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 190 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 330 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 190 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 330 0 0 {name=M5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 190 0 0 {name=M6 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
