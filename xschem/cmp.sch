v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CLKC}
C {opin.sym} -200 120 0 0 {name=p4 lab=CP}
C {opin.sym} -200 160 0 0 {name=p5 lab=CN}
C {opin.sym} -200 200 0 0 {name=p6 lab=IDLE}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M1 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l1 lab=midp}
C {lab_pin.sym} 280 400 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 320 430 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 320 400 0 1 {name=l4 lab=VSS}
T {input pair: l=0.4u lowers vth for headroom at ss_cold, small area keeps the top plate light} 280 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M2 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l5 lab=midn}
C {lab_pin.sym} 580 400 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 620 430 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=l8 lab=VSS}
T {input pair: matches M1} 580 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 550 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 520 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 430 550 0 0 {name=l10 lab=CLKC}
C {lab_pin.sym} 470 580 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 470 550 0 1 {name=l12 lab=VSS}
T {tail switch: wider than the pair so its drop stays small} 430 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l13 lab=cpb}
C {lab_pin.sym} 280 250 0 0 {name=l14 lab=cnb}
C {lab_pin.sym} 320 280 0 1 {name=l15 lab=midp}
C {lab_pin.sym} 320 250 0 1 {name=l16 lab=VSS}
T {latch nmos: minimum l for fast regeneration} 280 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l17 lab=cnb}
C {lab_pin.sym} 580 250 0 0 {name=l18 lab=cpb}
C {lab_pin.sym} 620 280 0 1 {name=l19 lab=midn}
C {lab_pin.sym} 620 250 0 1 {name=l20 lab=VSS}
T {latch nmos: matches M4} 580 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l21 lab=cpb}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=cnb}
C {lab_pin.sym} 320 70 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l24 lab=VDD}
T {latch pmos: minimum l for fast regeneration} 280 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l25 lab=cnb}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=cpb}
C {lab_pin.sym} 620 70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l28 lab=VDD}
T {latch pmos: matches M6} 580 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l29 lab=cpb}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=CLKC}
C {lab_pin.sym} 20 70 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l32 lab=VDD}
T {reset: precharges cpb within the reset slot} -20 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l33 lab=cnb}
C {lab_pin.sym} 880 100 0 0 {name=l34 lab=CLKC}
C {lab_pin.sym} 920 70 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l36 lab=VDD}
T {reset: precharges cnb, matches M8} 880 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=midp}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=CLKC}
C {lab_pin.sym} 20 270 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=VDD}
T {reset: precharges midp so no decision is remembered} -20 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l41 lab=midn}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=CLKC}
C {lab_pin.sym} 920 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VDD}
T {reset: precharges midn, matches M10} 880 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l45 lab=CP}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=cpb}
C {lab_pin.sym} 1220 70 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=VDD}
T {cp buffer pmos: drives ten gates and the nor} 1180 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l49 lab=CP}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=cpb}
C {lab_pin.sym} 1220 280 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=VSS}
T {cp buffer nmos: as wide as the pmos so the trip point sits low and the losing side stays quiet} 1180 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l53 lab=CN}
C {lab_pin.sym} 1480 100 0 0 {name=l54 lab=cnb}
C {lab_pin.sym} 1520 70 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1520 100 0 1 {name=l56 lab=VDD}
T {cn buffer pmos: matches M12} 1480 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l57 lab=CN}
C {lab_pin.sym} 1480 250 0 0 {name=l58 lab=cnb}
C {lab_pin.sym} 1520 280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l60 lab=VSS}
T {cn buffer nmos: matches M13} 1480 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 480 0 1 {name=l61 lab=series}
C {lab_pin.sym} 1180 450 0 0 {name=l62 lab=CP}
C {lab_pin.sym} 1220 420 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 450 0 1 {name=l64 lab=VDD}
T {nor pmos: series pair, twice the nmos} 1180 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l65 lab=IDLE}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=CN}
C {lab_pin.sym} 1220 570 0 1 {name=l67 lab=series}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=VDD}
T {nor pmos: series pair, twice the nmos} 1180 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l69 lab=IDLE}
C {lab_pin.sym} 1480 450 0 0 {name=l70 lab=CP}
C {lab_pin.sym} 1520 480 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 450 0 1 {name=l72 lab=VSS}
T {nor nmos: idle falls fast on a decision} 1480 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l73 lab=IDLE}
C {lab_pin.sym} 1480 600 0 0 {name=l74 lab=CN}
C {lab_pin.sym} 1520 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l76 lab=VSS}
T {nor nmos: matches M18} 1480 645 0 0 0.15 0.15 {}
T {core} 0 -50 0 0 0.3 0.3 {}
T {reset} 0 0 0 0 0.3 0.3 {}
T {output buffers} 1200 -50 0 0 0.3 0.3 {}
T {idle} 1200 380 0 0 0.3 0.3 {}
