v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 0 1260 0 {lab=VDD}
N -900 120 -900 90 {lab=VDD}
N -900 90 -900 0 {lab=VDD}
N -680 120 -680 90 {lab=VDD}
N -680 90 -680 0 {lab=VDD}
N -440 120 -440 90 {lab=VDD}
N -440 90 -440 0 {lab=VDD}
N -200 120 -200 90 {lab=VDD}
N -200 90 -200 0 {lab=VDD}
N 200 120 200 90 {lab=VDD}
N 200 90 200 0 {lab=VDD}
N 440 120 440 90 {lab=VDD}
N 440 90 440 0 {lab=VDD}
N 680 120 680 90 {lab=VDD}
N 680 90 680 0 {lab=VDD}
N 900 120 900 90 {lab=VDD}
N 900 90 900 0 {lab=VDD}
N 1260 100 1260 70 {lab=VDD}
N 1260 70 1260 0 {lab=VDD}
N -160 120 -160 320 {lab=cnb}
N 160 120 160 320 {lab=cpb}
N -200 150 -200 290 {lab=cpb}
N 200 150 200 290 {lab=cnb}
N -160 210 200 210 {lab=cnb}
N -200 250 160 250 {lab=cpb}
N -440 150 -440 250 {lab=cpb}
N -440 250 -200 250 {lab=cpb}
N -860 250 -440 250 {lab=cpb}
N 440 150 440 210 {lab=cnb}
N 200 210 440 210 {lab=cnb}
N 440 210 860 210 {lab=cnb}
N -200 350 -200 490 {lab=midp}
N 200 350 200 490 {lab=midn}
N -680 150 -680 420 {lab=midp}
N -680 420 -200 420 {lab=midp}
N 680 150 680 420 {lab=midn}
N 200 420 680 420 {lab=midn}
N -200 320 -320 320 {lab=VSS}
N 200 320 320 320 {lab=VSS}
N -200 520 -100 520 {lab=VSS}
N 200 520 100 520 {lab=VSS}
N -240 520 -320 520 {lab=INP}
N 240 520 320 520 {lab=INN}
N -200 550 200 550 {lab=tail}
N 0 550 0 620 {lab=tail}
N 0 650 0 680 {lab=VSS}
N 0 680 0 720 {lab=VSS}
N -40 650 -120 650 {lab=CLKC}
N -400 120 -380 120 {lab=CLKC}
N -640 120 -620 120 {lab=CLKC}
N 400 120 380 120 {lab=CLKC}
N 640 120 620 120 {lab=CLKC}
N -860 120 -860 320 {lab=cpb}
N -900 150 -900 290 {lab=CP}
N -900 220 -1000 220 {lab=CP}
N -900 320 -900 350 {lab=VSS}
N -900 350 -900 380 {lab=VSS}
N 860 120 860 320 {lab=cnb}
N 900 150 900 290 {lab=CN}
N 900 220 1220 220 {lab=CN}
N 1020 220 1020 160 {lab=CN}
N 900 320 900 350 {lab=VSS}
N 900 350 900 380 {lab=VSS}
N 1220 100 1200 100 {lab=CP}
N 1260 130 1260 190 {lab=series}
N 1260 220 1380 220 {lab=VDD}
N 1260 250 1260 310 {lab=IDLE}
N 1140 310 1380 310 {lab=IDLE}
N 1140 310 1140 350 {lab=IDLE}
N 1380 310 1380 350 {lab=IDLE}
N 1380 310 1480 310 {lab=IDLE}
N 1180 380 1200 380 {lab=CP}
N 1340 380 1320 380 {lab=CN}
N 1140 380 1140 410 {lab=VSS}
N 1380 380 1380 410 {lab=VSS}
N 1140 410 1140 440 {lab=VSS}
N 1380 410 1380 440 {lab=VSS}
N 1140 440 1380 440 {lab=VSS}
N 1260 440 1260 470 {lab=VSS}
C {ipin.sym} -320 520 0 0 {name=p1 lab=INP}
C {ipin.sym} 320 520 2 0 {name=p2 lab=INN}
C {ipin.sym} -120 650 0 0 {name=p3 lab=CLKC}
C {opin.sym} -1000 220 2 0 {name=p4 lab=CP}
C {opin.sym} 1020 160 0 0 {name=p5 lab=CN}
C {opin.sym} 1480 310 0 0 {name=p6 lab=IDLE}
C {iopin.sym} -1000 0 2 0 {name=p7 lab=VDD}
C {iopin.sym} 0 720 1 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 520 0 0 {name=M1 l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 520 2 0 {name=l1 lab=VSS}
T {input pair: l=0.4u for a low vth, 6u for
noise, about 8 fF on each top plate} -460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 1 {name=M2 l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 520 0 0 {name=l2 lab=VSS}
T {matches M1} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 650 0 0 {name=M3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail: narrow and long, limits the current
at ff_hot so the pair integrates longer} 100 630 0 0 0.2 0.2 {}
C {lab_wire.sym} 0 550 0 0 {name=l3 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 320 0 1 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 320 0 0 {name=l4 lab=VSS}
T {latch: minimum l for
fast regeneration} -440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 320 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 2 0 {name=l5 lab=VSS}
T {matches M4} 300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 120 0 1 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch: minimum l for
fast regeneration} -400 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 120 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M6} 240 25 0 0 0.2 0.2 {}
C {lab_wire.sym} -200 250 0 0 {name=l6 lab=cpb}
C {lab_wire.sym} 200 210 0 0 {name=l7 lab=cnb}
C {lab_wire.sym} -200 420 0 0 {name=l8 lab=midp}
C {lab_wire.sym} 200 420 0 0 {name=l9 lab=midn}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 120 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 120 2 0 {name=l10 lab=CLKC}
T {reset: small, it has the
whole reset slot} -640 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l11 lab=CLKC}
T {matches M8} 480 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 120 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 120 2 0 {name=l12 lab=CLKC}
T {reset of midp: no decision
carries over} -880 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 120 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l13 lab=CLKC}
T {matches M10} 720 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 120 0 1 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cp buffer: drives ten slices and
the nor, loads the integrating node} -1140 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 320 0 1 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -900 380 0 0 {name=l14 lab=VSS}
T {as wide as the pmos: low trip
point, the losing side stays quiet} -1230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 120 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M12} 940 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 320 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 380 0 0 {name=l15 lab=VSS}
T {matches M13} 920 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 100 0 0 {name=l16 lab=CP}
T {nor: series pair at
twice the nmos width} 1360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 220 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 220 2 0 {name=l17 lab=VDD}
T {matches M16} 1440 200 0 0 0.2 0.2 {}
C {lab_wire.sym} 1260 160 0 0 {name=l18 lab=series}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 380 0 1 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 380 2 0 {name=l19 lab=CP}
T {nor: idle falls soon
after a decision} 1030 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 380 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 380 0 0 {name=l20 lab=CN}
T {matches M18} 1400 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 470 0 0 {name=l21 lab=VSS}
