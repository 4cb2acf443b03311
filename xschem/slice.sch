v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=CN}
C {ipin.sym} 0 80 0 0 {name=p3 lab=IDLE}
C {ipin.sym} 0 120 0 0 {name=p4 lab=ENI}
C {opin.sym} 0 160 0 0 {name=p5 lab=ENO}
C {ipin.sym} 0 200 0 0 {name=p6 lab=RST}
C {iopin.sym} 0 240 0 0 {name=p7 lab=WAIT}
C {opin.sym} 0 280 0 0 {name=p8 lab=LP}
C {opin.sym} 0 320 0 0 {name=p9 lab=LN}
C {opin.sym} 0 360 0 0 {name=p10 lab=LPB}
C {opin.sym} 0 400 0 0 {name=p11 lab=LNB}
C {opin.sym} 0 440 0 0 {name=p12 lab=D}
C {iopin.sym} 0 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} 0 520 0 0 {name=p14 lab=VSS}
T {arming: armb = not(eni and idle or armed), armed = nor(rst, armb)} 180 -110 0 0 0.3 0.3 {}
T {domino node x and eno} 180 410 0 0 0.3 0.3 {}
T {window = armed and x} 180 670 0 0 0.3 0.3 {}
T {input gates and hold-low} 180 930 0 0 0.3 0.3 {}
T {dac latch, p side} 180 1190 0 0 0.3 0.3 {}
T {dac latch, n side} 180 1450 0 0 0.3 0.3 {}
T {wait request and code buffer} 180 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=armb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ENI}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=set}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {set stack: two in series, small} 260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l5 lab=set}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=IDLE}
C {lab_pin.sym} 740 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=VSS}
T {set stack: two in series, small} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=armb}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=armed}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VSS}
T {hold: minimum, static} 1300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l13 lab=pset}
C {lab_pin.sym} 1740 0 0 0 {name=l14 lab=ENI}
C {lab_pin.sym} 1780 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l16 lab=VDD}
T {pull-up in series with M6} 1820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 30 0 1 {name=l17 lab=pset}
C {lab_pin.sym} 2260 0 0 0 {name=l18 lab=IDLE}
C {lab_pin.sym} 2300 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 2300 0 0 1 {name=l20 lab=VDD}
T {pull-up in series with M6} 2340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l21 lab=armb}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=armed}
C {lab_pin.sym} 2820 -30 0 1 {name=l23 lab=pset}
C {lab_pin.sym} 2820 0 0 1 {name=l24 lab=VDD}
T {pull-up, series pair} 2860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=armed}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 220 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=VSS}
T {reset: minimum, not timed} 260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l29 lab=armed}
C {lab_pin.sym} 700 260 0 0 {name=l30 lab=armb}
C {lab_pin.sym} 740 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 740 260 0 1 {name=l32 lab=VSS}
T {minimum, static} 780 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 260 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l33 lab=pnor}
C {lab_pin.sym} 1220 260 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 1260 230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1260 260 0 1 {name=l36 lab=VDD}
T {series pair sets arming delay} 1300 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 260 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 290 0 1 {name=l37 lab=armed}
C {lab_pin.sym} 1740 260 0 0 {name=l38 lab=armb}
C {lab_pin.sym} 1780 230 0 1 {name=l39 lab=pnor}
C {lab_pin.sym} 1780 260 0 1 {name=l40 lab=VDD}
T {series pair sets arming delay} 1820 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l41 lab=x}
C {lab_pin.sym} 180 520 0 0 {name=l42 lab=armed}
C {lab_pin.sym} 220 490 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 220 520 0 1 {name=l44 lab=VDD}
T {precharge while not armed} 260 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=M12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l45 lab=x}
C {lab_pin.sym} 700 520 0 0 {name=l46 lab=ENO}
C {lab_pin.sym} 740 490 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 740 520 0 1 {name=l48 lab=VDD}
T {keeper: long l, weak against M13 and M14} 780 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 520 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l49 lab=x}
C {lab_pin.sym} 1220 520 0 0 {name=l50 lab=LPB}
C {lab_pin.sym} 1260 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1260 520 0 1 {name=l52 lab=VSS}
T {discharge by resolved latch} 1300 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 490 0 1 {name=l53 lab=x}
C {lab_pin.sym} 1740 520 0 0 {name=l54 lab=LNB}
C {lab_pin.sym} 1780 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1780 520 0 1 {name=l56 lab=VSS}
T {discharge by resolved latch} 1820 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 520 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 490 0 1 {name=l57 lab=ENO}
C {lab_pin.sym} 2260 520 0 0 {name=l58 lab=x}
C {lab_pin.sym} 2300 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2300 520 0 1 {name=l60 lab=VSS}
T {eno: drives next slice and keeper} 2340 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 520 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 550 0 1 {name=l61 lab=ENO}
C {lab_pin.sym} 2780 520 0 0 {name=l62 lab=x}
C {lab_pin.sym} 2820 490 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2820 520 0 1 {name=l64 lab=VDD}
T {eno: drives next slice and keeper} 2860 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l65 lab=windowb}
C {lab_pin.sym} 180 780 0 0 {name=l66 lab=armed}
C {lab_pin.sym} 220 810 0 1 {name=l67 lab=nwin}
C {lab_pin.sym} 220 780 0 1 {name=l68 lab=VSS}
T {nand stack, closes window fast} 260 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l69 lab=nwin}
C {lab_pin.sym} 700 780 0 0 {name=l70 lab=x}
C {lab_pin.sym} 740 810 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 740 780 0 1 {name=l72 lab=VSS}
T {nand stack, closes window fast} 780 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 780 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 810 0 1 {name=l73 lab=windowb}
C {lab_pin.sym} 1220 780 0 0 {name=l74 lab=armed}
C {lab_pin.sym} 1260 750 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1260 780 0 1 {name=l76 lab=VDD}
T {nand pull-up} 1300 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 780 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 810 0 1 {name=l77 lab=windowb}
C {lab_pin.sym} 1740 780 0 0 {name=l78 lab=x}
C {lab_pin.sym} 1780 750 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1780 780 0 1 {name=l80 lab=VDD}
T {nand pull-up} 1820 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 780 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 750 0 1 {name=l81 lab=window}
C {lab_pin.sym} 2260 780 0 0 {name=l82 lab=windowb}
C {lab_pin.sym} 2300 810 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2300 780 0 1 {name=l84 lab=VSS}
T {drives two gates and wait device} 2340 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 780 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l85 lab=window}
C {lab_pin.sym} 2780 780 0 0 {name=l86 lab=windowb}
C {lab_pin.sym} 2820 750 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2820 780 0 1 {name=l88 lab=VDD}
T {drives two gates and wait device} 2860 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l89 lab=CP}
C {lab_pin.sym} 180 1040 0 0 {name=l90 lab=window}
C {lab_pin.sym} 220 1070 0 1 {name=l91 lab=inp}
C {lab_pin.sym} 220 1040 0 1 {name=l92 lab=VSS}
T {gate: small, ten slices load cp} 260 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l93 lab=CP}
C {lab_pin.sym} 700 1040 0 0 {name=l94 lab=windowb}
C {lab_pin.sym} 740 1010 0 1 {name=l95 lab=inp}
C {lab_pin.sym} 740 1040 0 1 {name=l96 lab=VDD}
T {gate: small, passes the full high level} 780 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1040 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l97 lab=inp}
C {lab_pin.sym} 1220 1040 0 0 {name=l98 lab=windowb}
C {lab_pin.sym} 1260 1070 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1260 1040 0 1 {name=l100 lab=VSS}
T {hold-low: minimum, stronger than leakage} 1300 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1040 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 1 {name=l101 lab=CN}
C {lab_pin.sym} 1740 1040 0 0 {name=l102 lab=window}
C {lab_pin.sym} 1780 1070 0 1 {name=l103 lab=inn}
C {lab_pin.sym} 1780 1040 0 1 {name=l104 lab=VSS}
T {gate: small, ten slices load cn} 1820 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1040 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1070 0 1 {name=l105 lab=CN}
C {lab_pin.sym} 2260 1040 0 0 {name=l106 lab=windowb}
C {lab_pin.sym} 2300 1010 0 1 {name=l107 lab=inn}
C {lab_pin.sym} 2300 1040 0 1 {name=l108 lab=VDD}
T {gate: small, passes the full high level} 2340 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1040 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l109 lab=inn}
C {lab_pin.sym} 2780 1040 0 0 {name=l110 lab=windowb}
C {lab_pin.sym} 2820 1070 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2820 1040 0 1 {name=l112 lab=VSS}
T {hold-low: minimum, stronger than leakage} 2860 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l113 lab=LP}
C {lab_pin.sym} 180 1300 0 0 {name=l114 lab=inp}
C {lab_pin.sym} 220 1330 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 220 1300 0 1 {name=l116 lab=VSS}
T {input: wide, overpowers M33 fast} 260 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1330 0 1 {name=l117 lab=LP}
C {lab_pin.sym} 700 1300 0 0 {name=l118 lab=armed}
C {lab_pin.sym} 740 1270 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 740 1300 0 1 {name=l120 lab=VDD}
T {reset: wins over M34} 780 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1300 0 0 {name=M31 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l121 lab=LPB}
C {lab_pin.sym} 1220 1300 0 0 {name=l122 lab=LP}
C {lab_pin.sym} 1260 1330 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1260 1300 0 1 {name=l124 lab=VSS}
T {forward: skewed for a fast lpb rise} 1300 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1300 0 0 {name=M32 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1330 0 1 {name=l125 lab=LPB}
C {lab_pin.sym} 1740 1300 0 0 {name=l126 lab=LP}
C {lab_pin.sym} 1780 1270 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1780 1300 0 1 {name=l128 lab=VDD}
T {forward: skewed for a fast lpb rise} 1820 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1300 0 0 {name=M33 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1330 0 1 {name=l129 lab=LP}
C {lab_pin.sym} 2260 1300 0 0 {name=l130 lab=LPB}
C {lab_pin.sym} 2300 1270 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2300 1300 0 1 {name=l132 lab=VDD}
T {feedback: weak, loses to M29} 2340 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=M34 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l133 lab=LP}
C {lab_pin.sym} 2780 1300 0 0 {name=l134 lab=LPB}
C {lab_pin.sym} 2820 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2820 1300 0 1 {name=l136 lab=VSS}
T {feedback: weak, loses to M30} 2860 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l137 lab=LN}
C {lab_pin.sym} 180 1560 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 220 1590 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 220 1560 0 1 {name=l140 lab=VSS}
T {input: wide, overpowers M39 fast} 260 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1560 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1590 0 1 {name=l141 lab=LN}
C {lab_pin.sym} 700 1560 0 0 {name=l142 lab=armed}
C {lab_pin.sym} 740 1530 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 740 1560 0 1 {name=l144 lab=VDD}
T {reset: wins over M40} 780 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1560 0 0 {name=M37 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l145 lab=LNB}
C {lab_pin.sym} 1220 1560 0 0 {name=l146 lab=LN}
C {lab_pin.sym} 1260 1590 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1260 1560 0 1 {name=l148 lab=VSS}
T {forward: skewed for a fast lnb rise} 1300 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1560 0 0 {name=M38 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1590 0 1 {name=l149 lab=LNB}
C {lab_pin.sym} 1740 1560 0 0 {name=l150 lab=LN}
C {lab_pin.sym} 1780 1530 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1780 1560 0 1 {name=l152 lab=VDD}
T {forward: skewed for a fast lnb rise} 1820 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1560 0 0 {name=M39 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1590 0 1 {name=l153 lab=LN}
C {lab_pin.sym} 2260 1560 0 0 {name=l154 lab=LNB}
C {lab_pin.sym} 2300 1530 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2300 1560 0 1 {name=l156 lab=VDD}
T {feedback: weak, loses to M35} 2340 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1560 0 0 {name=M40 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l157 lab=LN}
C {lab_pin.sym} 2780 1560 0 0 {name=l158 lab=LNB}
C {lab_pin.sym} 2820 1590 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2820 1560 0 1 {name=l160 lab=VSS}
T {feedback: weak, loses to M36} 2860 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1820 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l161 lab=WAIT}
C {lab_pin.sym} 180 1820 0 0 {name=l162 lab=window}
C {lab_pin.sym} 220 1850 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 220 1820 0 1 {name=l164 lab=VSS}
T {wait: wide, wins over the head pull-up} 260 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=M42 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l165 lab=D}
C {lab_pin.sym} 700 1820 0 0 {name=l166 lab=LP}
C {lab_pin.sym} 740 1850 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 740 1820 0 1 {name=l168 lab=VSS}
T {code: one cell input and 20 fF} 780 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1820 0 0 {name=M43 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1850 0 1 {name=l169 lab=D}
C {lab_pin.sym} 1220 1820 0 0 {name=l170 lab=LP}
C {lab_pin.sym} 1260 1790 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1260 1820 0 1 {name=l172 lab=VDD}
T {code: one cell input and 20 fF} 1300 1860 0 0 0.15 0.15 {}
