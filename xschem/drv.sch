v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 0 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VREFP}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VREFN}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
T {stages 1 and 2} 180 -110 0 0 0.3 0.3 {}
T {output stage on the reference} 180 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=one}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {first stage: small load on the slice} 260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l5 lab=one}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 740 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=VDD}
T {first stage: small load on the slice} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=two}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=one}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VSS}
T {taper about 5} 1300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l13 lab=two}
C {lab_pin.sym} 1740 0 0 0 {name=l14 lab=one}
C {lab_pin.sym} 1780 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l16 lab=VDD}
T {taper about 5} 1820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 180 260 0 0 {name=l18 lab=two}
C {lab_pin.sym} 220 290 0 1 {name=l19 lab=VREFN}
C {lab_pin.sym} 220 260 0 1 {name=l20 lab=VSS}
T {about 200 ohm at ss_cold} 260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=M6 l=0.13u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 700 260 0 0 {name=l22 lab=two}
C {lab_pin.sym} 740 230 0 1 {name=l23 lab=VREFP}
C {lab_pin.sym} 740 260 0 1 {name=l24 lab=VREFP}
T {about 200 ohm at ss_cold with 1 V gate drive} 780 300 0 0 0.15 0.15 {}
