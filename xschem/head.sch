v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 40 0 0 {name=p2 lab=EN}
C {ipin.sym} 0 80 0 0 {name=p3 lab=PD}
C {iopin.sym} 0 120 0 0 {name=p4 lab=WAIT}
C {ipin.sym} 0 160 0 0 {name=p5 lab=DONE0}
C {opin.sym} 0 200 0 0 {name=p6 lab=SAMP}
C {opin.sym} 0 240 0 0 {name=p7 lab=SAMPB}
C {opin.sym} 0 280 0 0 {name=p8 lab=RST}
C {opin.sym} 0 320 0 0 {name=p9 lab=START}
C {opin.sym} 0 360 0 0 {name=p10 lab=CLKC}
C {opin.sym} 0 400 0 0 {name=p11 lab=DONE}
C {iopin.sym} 0 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} 0 480 0 0 {name=p13 lab=VSS}
T {clock, power-down and enable inputs} 180 -110 0 0 0.3 0.3 {}
T {enq: taken in at clk falling} 180 410 0 0 0.3 0.3 {}
T {smpd: taken in at clk rising} 180 1450 0 0 0.3 0.3 {}
T {samp = clk and enq and not pd} 180 2490 0 0 0.3 0.3 {}
T {rst = clk or not smpd or pd, start = not rst} 180 3010 0 0 0.3 0.3 {}
T {wait request, keeper and pull-up} 180 3530 0 0 0.3 0.3 {}
T {settling delay: three slow falls, each reset at once by req} 180 4050 0 0 0.3 0.3 {}
T {clkc = req and ready3} 180 5090 0 0 0.3 0.3 {}
T {done buffer} 180 5350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {clock input: drives two flops} 260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 740 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=VDD}
T {clock input: drives two flops} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=clk}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VSS}
T {clock input: drives two flops} 1300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l13 lab=clk}
C {lab_pin.sym} 1740 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1780 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l16 lab=VDD}
T {clock input: drives two flops} 1820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l17 lab=pdb}
C {lab_pin.sym} 2260 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 2300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2300 0 0 1 {name=l20 lab=VSS}
T {pdb: five gate loads} 2340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l21 lab=pdb}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 2820 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l24 lab=VDD}
T {pdb: five gate loads} 2860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=enb}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 220 290 0 1 {name=l27 lab=nen}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=VSS}
T {enable nand: minimum} 260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l29 lab=nen}
C {lab_pin.sym} 700 260 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 740 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 740 260 0 1 {name=l32 lab=VSS}
T {enable nand: minimum} 780 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 260 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l33 lab=enb}
C {lab_pin.sym} 1220 260 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 1260 230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1260 260 0 1 {name=l36 lab=VDD}
T {enable nand: minimum} 1300 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 260 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 290 0 1 {name=l37 lab=enb}
C {lab_pin.sym} 1740 260 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 1780 230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1780 260 0 1 {name=l40 lab=VDD}
T {enable nand: minimum} 1820 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 260 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 230 0 1 {name=l41 lab=enable}
C {lab_pin.sym} 2260 260 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 2300 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2300 260 0 1 {name=l44 lab=VSS}
T {drives the enq flop input} 2340 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 260 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l45 lab=enable}
C {lab_pin.sym} 2780 260 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 2820 230 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2820 260 0 1 {name=l48 lab=VDD}
T {drives the enq flop input} 2860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l49 lab=enable}
C {lab_pin.sym} 180 520 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 220 550 0 1 {name=l51 lab=enqa}
C {lab_pin.sym} 220 520 0 1 {name=l52 lab=VSS}
T {master gate: minimum} 260 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l53 lab=enable}
C {lab_pin.sym} 700 520 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 740 490 0 1 {name=l55 lab=enqa}
C {lab_pin.sym} 740 520 0 1 {name=l56 lab=VDD}
T {master gate: minimum} 780 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 520 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l57 lab=enqab}
C {lab_pin.sym} 1220 520 0 0 {name=l58 lab=enqa}
C {lab_pin.sym} 1260 550 0 1 {name=l59 lab=enqnand}
C {lab_pin.sym} 1260 520 0 1 {name=l60 lab=VSS}
T {master nand: clear forces a stored 0} 1300 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 490 0 1 {name=l61 lab=enqnand}
C {lab_pin.sym} 1740 520 0 0 {name=l62 lab=pdb}
C {lab_pin.sym} 1780 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1780 520 0 1 {name=l64 lab=VSS}
T {master nand: clear forces a stored 0} 1820 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 520 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 550 0 1 {name=l65 lab=enqab}
C {lab_pin.sym} 2260 520 0 0 {name=l66 lab=enqa}
C {lab_pin.sym} 2300 490 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2300 520 0 1 {name=l68 lab=VDD}
T {master nand: minimum} 2340 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 520 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 550 0 1 {name=l69 lab=enqab}
C {lab_pin.sym} 2780 520 0 0 {name=l70 lab=pdb}
C {lab_pin.sym} 2820 490 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2820 520 0 1 {name=l72 lab=VDD}
T {master nand: minimum} 2860 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l73 lab=enqaf}
C {lab_pin.sym} 180 780 0 0 {name=l74 lab=enqab}
C {lab_pin.sym} 220 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 220 780 0 1 {name=l76 lab=VSS}
T {master feedback: minimum} 260 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l77 lab=enqaf}
C {lab_pin.sym} 700 780 0 0 {name=l78 lab=enqab}
C {lab_pin.sym} 740 750 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 740 780 0 1 {name=l80 lab=VDD}
T {master feedback: minimum} 780 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 780 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l81 lab=enqaf}
C {lab_pin.sym} 1220 780 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 1260 810 0 1 {name=l83 lab=enqa}
C {lab_pin.sym} 1260 780 0 1 {name=l84 lab=VSS}
T {master feedback gate: minimum} 1300 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 780 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 810 0 1 {name=l85 lab=enqaf}
C {lab_pin.sym} 1740 780 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1780 750 0 1 {name=l87 lab=enqa}
C {lab_pin.sym} 1780 780 0 1 {name=l88 lab=VDD}
T {master feedback gate: minimum} 1820 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 780 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 750 0 1 {name=l89 lab=enqab}
C {lab_pin.sym} 2260 780 0 0 {name=l90 lab=clkb}
C {lab_pin.sym} 2300 810 0 1 {name=l91 lab=enqs}
C {lab_pin.sym} 2300 780 0 1 {name=l92 lab=VSS}
T {slave gate: minimum} 2340 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 780 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l93 lab=enqab}
C {lab_pin.sym} 2780 780 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 2820 750 0 1 {name=l95 lab=enqs}
C {lab_pin.sym} 2820 780 0 1 {name=l96 lab=VDD}
T {slave gate: minimum} 2860 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l97 lab=enq}
C {lab_pin.sym} 180 1040 0 0 {name=l98 lab=enqs}
C {lab_pin.sym} 220 1070 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 220 1040 0 1 {name=l100 lab=VSS}
T {slave nor: clear forces q low} 260 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l101 lab=enq}
C {lab_pin.sym} 700 1040 0 0 {name=l102 lab=PD}
C {lab_pin.sym} 740 1070 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 740 1040 0 1 {name=l104 lab=VSS}
T {slave nor: clear forces q low} 780 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1040 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l105 lab=enqnor}
C {lab_pin.sym} 1220 1040 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 1260 1010 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1260 1040 0 1 {name=l108 lab=VDD}
T {slave nor: series pair} 1300 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1040 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 1 {name=l109 lab=enq}
C {lab_pin.sym} 1740 1040 0 0 {name=l110 lab=enqs}
C {lab_pin.sym} 1780 1010 0 1 {name=l111 lab=enqnor}
C {lab_pin.sym} 1780 1040 0 1 {name=l112 lab=VDD}
T {slave nor: series pair} 1820 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1040 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1010 0 1 {name=l113 lab=enqsf}
C {lab_pin.sym} 2260 1040 0 0 {name=l114 lab=enq}
C {lab_pin.sym} 2300 1070 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2300 1040 0 1 {name=l116 lab=VSS}
T {slave feedback: minimum} 2340 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1040 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l117 lab=enqsf}
C {lab_pin.sym} 2780 1040 0 0 {name=l118 lab=enq}
C {lab_pin.sym} 2820 1010 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2820 1040 0 1 {name=l120 lab=VDD}
T {slave feedback: minimum} 2860 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l121 lab=enqsf}
C {lab_pin.sym} 180 1300 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 220 1330 0 1 {name=l123 lab=enqs}
C {lab_pin.sym} 220 1300 0 1 {name=l124 lab=VSS}
T {slave feedback gate: minimum} 260 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1330 0 1 {name=l125 lab=enqsf}
C {lab_pin.sym} 700 1300 0 0 {name=l126 lab=clkb}
C {lab_pin.sym} 740 1270 0 1 {name=l127 lab=enqs}
C {lab_pin.sym} 740 1300 0 1 {name=l128 lab=VDD}
T {slave feedback gate: minimum} 780 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l129 lab=enq}
C {lab_pin.sym} 180 1560 0 0 {name=l130 lab=clkb}
C {lab_pin.sym} 220 1590 0 1 {name=l131 lab=smpda}
C {lab_pin.sym} 220 1560 0 1 {name=l132 lab=VSS}
T {master gate: minimum} 260 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1560 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1590 0 1 {name=l133 lab=enq}
C {lab_pin.sym} 700 1560 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 740 1530 0 1 {name=l135 lab=smpda}
C {lab_pin.sym} 740 1560 0 1 {name=l136 lab=VDD}
T {master gate: minimum} 780 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1560 0 0 {name=M35 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l137 lab=smpdab}
C {lab_pin.sym} 1220 1560 0 0 {name=l138 lab=smpda}
C {lab_pin.sym} 1260 1590 0 1 {name=l139 lab=smpdnand}
C {lab_pin.sym} 1260 1560 0 1 {name=l140 lab=VSS}
T {master nand: clear forces a stored 0} 1300 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1560 0 0 {name=M36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1530 0 1 {name=l141 lab=smpdnand}
C {lab_pin.sym} 1740 1560 0 0 {name=l142 lab=pdb}
C {lab_pin.sym} 1780 1590 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1780 1560 0 1 {name=l144 lab=VSS}
T {master nand: clear forces a stored 0} 1820 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1560 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1590 0 1 {name=l145 lab=smpdab}
C {lab_pin.sym} 2260 1560 0 0 {name=l146 lab=smpda}
C {lab_pin.sym} 2300 1530 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2300 1560 0 1 {name=l148 lab=VDD}
T {master nand: minimum} 2340 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1560 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1590 0 1 {name=l149 lab=smpdab}
C {lab_pin.sym} 2780 1560 0 0 {name=l150 lab=pdb}
C {lab_pin.sym} 2820 1530 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2820 1560 0 1 {name=l152 lab=VDD}
T {master nand: minimum} 2860 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1820 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l153 lab=smpdaf}
C {lab_pin.sym} 180 1820 0 0 {name=l154 lab=smpdab}
C {lab_pin.sym} 220 1850 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 220 1820 0 1 {name=l156 lab=VSS}
T {master feedback: minimum} 260 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1820 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1850 0 1 {name=l157 lab=smpdaf}
C {lab_pin.sym} 700 1820 0 0 {name=l158 lab=smpdab}
C {lab_pin.sym} 740 1790 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 740 1820 0 1 {name=l160 lab=VDD}
T {master feedback: minimum} 780 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1820 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 1 {name=l161 lab=smpdaf}
C {lab_pin.sym} 1220 1820 0 0 {name=l162 lab=clk}
C {lab_pin.sym} 1260 1850 0 1 {name=l163 lab=smpda}
C {lab_pin.sym} 1260 1820 0 1 {name=l164 lab=VSS}
T {master feedback gate: minimum} 1300 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1820 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1850 0 1 {name=l165 lab=smpdaf}
C {lab_pin.sym} 1740 1820 0 0 {name=l166 lab=clkb}
C {lab_pin.sym} 1780 1790 0 1 {name=l167 lab=smpda}
C {lab_pin.sym} 1780 1820 0 1 {name=l168 lab=VDD}
T {master feedback gate: minimum} 1820 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1820 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1790 0 1 {name=l169 lab=smpdab}
C {lab_pin.sym} 2260 1820 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 2300 1850 0 1 {name=l171 lab=smpds}
C {lab_pin.sym} 2300 1820 0 1 {name=l172 lab=VSS}
T {slave gate: minimum} 2340 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1820 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1850 0 1 {name=l173 lab=smpdab}
C {lab_pin.sym} 2780 1820 0 0 {name=l174 lab=clkb}
C {lab_pin.sym} 2820 1790 0 1 {name=l175 lab=smpds}
C {lab_pin.sym} 2820 1820 0 1 {name=l176 lab=VDD}
T {slave gate: minimum} 2860 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l177 lab=smpd}
C {lab_pin.sym} 180 2080 0 0 {name=l178 lab=smpds}
C {lab_pin.sym} 220 2110 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 220 2080 0 1 {name=l180 lab=VSS}
T {slave nor: clear forces q low} 260 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2080 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l181 lab=smpd}
C {lab_pin.sym} 700 2080 0 0 {name=l182 lab=PD}
C {lab_pin.sym} 740 2110 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 740 2080 0 1 {name=l184 lab=VSS}
T {slave nor: clear forces q low} 780 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2080 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2110 0 1 {name=l185 lab=smpdnor}
C {lab_pin.sym} 1220 2080 0 0 {name=l186 lab=PD}
C {lab_pin.sym} 1260 2050 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1260 2080 0 1 {name=l188 lab=VDD}
T {slave nor: series pair} 1300 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2080 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2110 0 1 {name=l189 lab=smpd}
C {lab_pin.sym} 1740 2080 0 0 {name=l190 lab=smpds}
C {lab_pin.sym} 1780 2050 0 1 {name=l191 lab=smpdnor}
C {lab_pin.sym} 1780 2080 0 1 {name=l192 lab=VDD}
T {slave nor: series pair} 1820 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2080 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2050 0 1 {name=l193 lab=smpdsf}
C {lab_pin.sym} 2260 2080 0 0 {name=l194 lab=smpd}
C {lab_pin.sym} 2300 2110 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 2300 2080 0 1 {name=l196 lab=VSS}
T {slave feedback: minimum} 2340 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2080 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2110 0 1 {name=l197 lab=smpdsf}
C {lab_pin.sym} 2780 2080 0 0 {name=l198 lab=smpd}
C {lab_pin.sym} 2820 2050 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 2820 2080 0 1 {name=l200 lab=VDD}
T {slave feedback: minimum} 2860 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2340 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 1 {name=l201 lab=smpdsf}
C {lab_pin.sym} 180 2340 0 0 {name=l202 lab=clkb}
C {lab_pin.sym} 220 2370 0 1 {name=l203 lab=smpds}
C {lab_pin.sym} 220 2340 0 1 {name=l204 lab=VSS}
T {slave feedback gate: minimum} 260 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2340 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l205 lab=smpdsf}
C {lab_pin.sym} 700 2340 0 0 {name=l206 lab=clk}
C {lab_pin.sym} 740 2310 0 1 {name=l207 lab=smpds}
C {lab_pin.sym} 740 2340 0 1 {name=l208 lab=VDD}
T {slave feedback gate: minimum} 780 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l209 lab=sampn}
C {lab_pin.sym} 180 2600 0 0 {name=l210 lab=clk}
C {lab_pin.sym} 220 2630 0 1 {name=l211 lab=ns1}
C {lab_pin.sym} 220 2600 0 1 {name=l212 lab=VSS}
T {three in series} 260 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 1 {name=l213 lab=ns1}
C {lab_pin.sym} 700 2600 0 0 {name=l214 lab=enq}
C {lab_pin.sym} 740 2630 0 1 {name=l215 lab=ns2}
C {lab_pin.sym} 740 2600 0 1 {name=l216 lab=VSS}
T {three in series} 780 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2600 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l217 lab=ns2}
C {lab_pin.sym} 1220 2600 0 0 {name=l218 lab=pdb}
C {lab_pin.sym} 1260 2630 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1260 2600 0 1 {name=l220 lab=VSS}
T {three in series} 1300 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2600 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2630 0 1 {name=l221 lab=sampn}
C {lab_pin.sym} 1740 2600 0 0 {name=l222 lab=clk}
C {lab_pin.sym} 1780 2570 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1780 2600 0 1 {name=l224 lab=VDD}
T {nand pull-up} 1820 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2600 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2630 0 1 {name=l225 lab=sampn}
C {lab_pin.sym} 2260 2600 0 0 {name=l226 lab=enq}
C {lab_pin.sym} 2300 2570 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 2300 2600 0 1 {name=l228 lab=VDD}
T {nand pull-up} 2340 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2600 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2630 0 1 {name=l229 lab=sampn}
C {lab_pin.sym} 2780 2600 0 0 {name=l230 lab=pdb}
C {lab_pin.sym} 2820 2570 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 2820 2600 0 1 {name=l232 lab=VDD}
T {nand pull-up} 2860 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2860 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l233 lab=SAMP}
C {lab_pin.sym} 180 2860 0 0 {name=l234 lab=sampn}
C {lab_pin.sym} 220 2890 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 220 2860 0 1 {name=l236 lab=VSS}
T {two switch inputs, about 60 fF} 260 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2860 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2890 0 1 {name=l237 lab=SAMP}
C {lab_pin.sym} 700 2860 0 0 {name=l238 lab=sampn}
C {lab_pin.sym} 740 2830 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 740 2860 0 1 {name=l240 lab=VDD}
T {two switch inputs, about 60 fF} 780 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2860 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l241 lab=sampd}
C {lab_pin.sym} 1220 2860 0 0 {name=l242 lab=sampn}
C {lab_pin.sym} 1260 2890 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1260 2860 0 1 {name=l244 lab=VSS}
T {drives the samp complement} 1300 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2860 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2890 0 1 {name=l245 lab=sampd}
C {lab_pin.sym} 1740 2860 0 0 {name=l246 lab=sampn}
C {lab_pin.sym} 1780 2830 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 1780 2860 0 1 {name=l248 lab=VDD}
T {drives the samp complement} 1820 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2860 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2830 0 1 {name=l249 lab=SAMPB}
C {lab_pin.sym} 2260 2860 0 0 {name=l250 lab=sampd}
C {lab_pin.sym} 2300 2890 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 2300 2860 0 1 {name=l252 lab=VSS}
T {two switch inputs, about 60 fF} 2340 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2860 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2890 0 1 {name=l253 lab=SAMPB}
C {lab_pin.sym} 2780 2860 0 0 {name=l254 lab=sampd}
C {lab_pin.sym} 2820 2830 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 2820 2860 0 1 {name=l256 lab=VDD}
T {two switch inputs, about 60 fF} 2860 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3120 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3090 0 1 {name=l257 lab=rstn}
C {lab_pin.sym} 180 3120 0 0 {name=l258 lab=clkb}
C {lab_pin.sym} 220 3150 0 1 {name=l259 lab=nr1}
C {lab_pin.sym} 220 3120 0 1 {name=l260 lab=VSS}
T {three in series} 260 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3120 0 0 {name=M66 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3090 0 1 {name=l261 lab=nr1}
C {lab_pin.sym} 700 3120 0 0 {name=l262 lab=smpd}
C {lab_pin.sym} 740 3150 0 1 {name=l263 lab=nr2}
C {lab_pin.sym} 740 3120 0 1 {name=l264 lab=VSS}
T {three in series} 780 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3120 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 3090 0 1 {name=l265 lab=nr2}
C {lab_pin.sym} 1220 3120 0 0 {name=l266 lab=pdb}
C {lab_pin.sym} 1260 3150 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1260 3120 0 1 {name=l268 lab=VSS}
T {three in series} 1300 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3120 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3150 0 1 {name=l269 lab=rstn}
C {lab_pin.sym} 1740 3120 0 0 {name=l270 lab=clkb}
C {lab_pin.sym} 1780 3090 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1780 3120 0 1 {name=l272 lab=VDD}
T {nand pull-up} 1820 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 3120 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 3150 0 1 {name=l273 lab=rstn}
C {lab_pin.sym} 2260 3120 0 0 {name=l274 lab=smpd}
C {lab_pin.sym} 2300 3090 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 2300 3120 0 1 {name=l276 lab=VDD}
T {nand pull-up} 2340 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3120 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3150 0 1 {name=l277 lab=rstn}
C {lab_pin.sym} 2780 3120 0 0 {name=l278 lab=pdb}
C {lab_pin.sym} 2820 3090 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 2820 3120 0 1 {name=l280 lab=VDD}
T {nand pull-up} 2860 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3380 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3350 0 1 {name=l281 lab=START}
C {lab_pin.sym} 180 3380 0 0 {name=l282 lab=rstn}
C {lab_pin.sym} 220 3410 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 220 3380 0 1 {name=l284 lab=VSS}
T {slice 9 input and the rst driver} 260 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3380 0 0 {name=M72 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3410 0 1 {name=l285 lab=START}
C {lab_pin.sym} 700 3380 0 0 {name=l286 lab=rstn}
C {lab_pin.sym} 740 3350 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 740 3380 0 1 {name=l288 lab=VDD}
T {slice 9 input and the rst driver} 780 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3380 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 3350 0 1 {name=l289 lab=RST}
C {lab_pin.sym} 1220 3380 0 0 {name=l290 lab=START}
C {lab_pin.sym} 1260 3410 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 1260 3380 0 1 {name=l292 lab=VSS}
T {ten slices and wire, about 120 fF} 1300 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3380 0 0 {name=M74 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3410 0 1 {name=l293 lab=RST}
C {lab_pin.sym} 1740 3380 0 0 {name=l294 lab=START}
C {lab_pin.sym} 1780 3350 0 1 {name=l295 lab=VDD}
C {lab_pin.sym} 1780 3380 0 1 {name=l296 lab=VDD}
T {ten slices and wire, about 120 fF} 1820 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3640 0 0 {name=M75 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3610 0 1 {name=l297 lab=req}
C {lab_pin.sym} 180 3640 0 0 {name=l298 lab=WAIT}
C {lab_pin.sym} 220 3670 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 220 3640 0 1 {name=l300 lab=VSS}
T {threshold near mid-rail} 260 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3640 0 0 {name=M76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3670 0 1 {name=l301 lab=req}
C {lab_pin.sym} 700 3640 0 0 {name=l302 lab=WAIT}
C {lab_pin.sym} 740 3610 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 740 3640 0 1 {name=l304 lab=VDD}
T {threshold near mid-rail} 780 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3640 0 0 {name=M77 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3670 0 1 {name=l305 lab=WAIT}
C {lab_pin.sym} 1220 3640 0 0 {name=l306 lab=req}
C {lab_pin.sym} 1260 3610 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1260 3640 0 1 {name=l308 lab=VDD}
T {keeper: long l, any slice overrides it} 1300 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3640 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3670 0 1 {name=l309 lab=WAIT}
C {lab_pin.sym} 1740 3640 0 0 {name=l310 lab=pullb}
C {lab_pin.sym} 1780 3610 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 1780 3640 0 1 {name=l312 lab=VDD}
T {pull-up: fast release, ratioed against the slice} 1820 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 3640 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 3610 0 1 {name=l313 lab=pullb}
C {lab_pin.sym} 2260 3640 0 0 {name=l314 lab=CLKC}
C {lab_pin.sym} 2300 3670 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 2300 3640 0 1 {name=l316 lab=VSS}
T {nor: minimum} 2340 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3640 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3610 0 1 {name=l317 lab=pullb}
C {lab_pin.sym} 2780 3640 0 0 {name=l318 lab=RST}
C {lab_pin.sym} 2820 3670 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2820 3640 0 1 {name=l320 lab=VSS}
T {nor: minimum} 2860 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3900 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3930 0 1 {name=l321 lab=pnor}
C {lab_pin.sym} 180 3900 0 0 {name=l322 lab=CLKC}
C {lab_pin.sym} 220 3870 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 220 3900 0 1 {name=l324 lab=VDD}
T {nor: series pair} 260 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3900 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3930 0 1 {name=l325 lab=pullb}
C {lab_pin.sym} 700 3900 0 0 {name=l326 lab=RST}
C {lab_pin.sym} 740 3870 0 1 {name=l327 lab=pnor}
C {lab_pin.sym} 740 3900 0 1 {name=l328 lab=VDD}
T {nor: series pair} 780 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4160 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4190 0 1 {name=l329 lab=delay1}
C {lab_pin.sym} 180 4160 0 0 {name=l330 lab=req}
C {lab_pin.sym} 220 4130 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 220 4160 0 1 {name=l332 lab=VDD}
T {fast reset} 260 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4160 0 0 {name=M84 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4130 0 1 {name=l333 lab=delay1}
C {lab_pin.sym} 700 4160 0 0 {name=l334 lab=req}
C {lab_pin.sym} 740 4190 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 740 4160 0 1 {name=l336 lab=VSS}
T {long l: current nearly flat over corners} 780 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 4160 0 0 {name=C1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 4130 0 1 {name=l337 lab=delay1}
C {lab_pin.sym} 1240 4190 0 1 {name=l338 lab=VSS}
T {sets the slow fall} 1300 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 4160 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4130 0 1 {name=l339 lab=ready1}
C {lab_pin.sym} 1740 4160 0 0 {name=l340 lab=delay1}
C {lab_pin.sym} 1780 4190 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 1780 4160 0 1 {name=l342 lab=VSS}
T {minimum} 1820 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 4160 0 0 {name=M86 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 4190 0 1 {name=l343 lab=ready1}
C {lab_pin.sym} 2260 4160 0 0 {name=l344 lab=delay1}
C {lab_pin.sym} 2300 4130 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 2300 4160 0 1 {name=l346 lab=VDD}
T {minimum} 2340 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 4160 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 4190 0 1 {name=l347 lab=delay2}
C {lab_pin.sym} 2780 4160 0 0 {name=l348 lab=req}
C {lab_pin.sym} 2820 4130 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} 2820 4160 0 1 {name=l350 lab=VDD}
T {fast reset} 2860 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4420 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4450 0 1 {name=l351 lab=delay2}
C {lab_pin.sym} 180 4420 0 0 {name=l352 lab=ready1}
C {lab_pin.sym} 220 4390 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 220 4420 0 1 {name=l354 lab=VDD}
T {holds the node before its turn} 260 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4420 0 0 {name=M89 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4390 0 1 {name=l355 lab=delay2}
C {lab_pin.sym} 700 4420 0 0 {name=l356 lab=ready1}
C {lab_pin.sym} 740 4450 0 1 {name=l357 lab=slow2}
C {lab_pin.sym} 740 4420 0 1 {name=l358 lab=VSS}
T {long l: current nearly flat over corners} 780 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4420 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4390 0 1 {name=l359 lab=slow2}
C {lab_pin.sym} 1220 4420 0 0 {name=l360 lab=req}
C {lab_pin.sym} 1260 4450 0 1 {name=l361 lab=VSS}
C {lab_pin.sym} 1260 4420 0 1 {name=l362 lab=VSS}
T {footer: not limiting} 1300 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 4420 0 0 {name=C2 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 4390 0 1 {name=l363 lab=delay2}
C {lab_pin.sym} 1760 4450 0 1 {name=l364 lab=VSS}
T {sets the slow fall} 1820 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 4420 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 4390 0 1 {name=l365 lab=ready2}
C {lab_pin.sym} 2260 4420 0 0 {name=l366 lab=delay2}
C {lab_pin.sym} 2300 4450 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2300 4420 0 1 {name=l368 lab=VSS}
T {minimum} 2340 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 4420 0 0 {name=M92 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 4450 0 1 {name=l369 lab=ready2}
C {lab_pin.sym} 2780 4420 0 0 {name=l370 lab=delay2}
C {lab_pin.sym} 2820 4390 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 2820 4420 0 1 {name=l372 lab=VDD}
T {minimum} 2860 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4680 0 0 {name=M93 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4710 0 1 {name=l373 lab=delay3}
C {lab_pin.sym} 180 4680 0 0 {name=l374 lab=req}
C {lab_pin.sym} 220 4650 0 1 {name=l375 lab=VDD}
C {lab_pin.sym} 220 4680 0 1 {name=l376 lab=VDD}
T {fast reset} 260 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4680 0 0 {name=M94 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4710 0 1 {name=l377 lab=delay3}
C {lab_pin.sym} 700 4680 0 0 {name=l378 lab=ready2}
C {lab_pin.sym} 740 4650 0 1 {name=l379 lab=VDD}
C {lab_pin.sym} 740 4680 0 1 {name=l380 lab=VDD}
T {holds the node before its turn} 780 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4680 0 0 {name=M95 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4650 0 1 {name=l381 lab=delay3}
C {lab_pin.sym} 1220 4680 0 0 {name=l382 lab=ready2}
C {lab_pin.sym} 1260 4710 0 1 {name=l383 lab=slow3}
C {lab_pin.sym} 1260 4680 0 1 {name=l384 lab=VSS}
T {long l: current nearly flat over corners} 1300 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 4680 0 0 {name=M96 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4650 0 1 {name=l385 lab=slow3}
C {lab_pin.sym} 1740 4680 0 0 {name=l386 lab=req}
C {lab_pin.sym} 1780 4710 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 1780 4680 0 1 {name=l388 lab=VSS}
T {footer: not limiting} 1820 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2280 4680 0 0 {name=C3 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2280 4650 0 1 {name=l389 lab=delay3}
C {lab_pin.sym} 2280 4710 0 1 {name=l390 lab=VSS}
T {sets the slow fall} 2340 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4680 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 4650 0 1 {name=l391 lab=ready3}
C {lab_pin.sym} 2780 4680 0 0 {name=l392 lab=delay3}
C {lab_pin.sym} 2820 4710 0 1 {name=l393 lab=VSS}
C {lab_pin.sym} 2820 4680 0 1 {name=l394 lab=VSS}
T {minimum} 2860 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4940 0 0 {name=M98 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4970 0 1 {name=l395 lab=ready3}
C {lab_pin.sym} 180 4940 0 0 {name=l396 lab=delay3}
C {lab_pin.sym} 220 4910 0 1 {name=l397 lab=VDD}
C {lab_pin.sym} 220 4940 0 1 {name=l398 lab=VDD}
T {minimum} 260 4980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5200 0 0 {name=M99 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5170 0 1 {name=l399 lab=clkcn}
C {lab_pin.sym} 180 5200 0 0 {name=l400 lab=req}
C {lab_pin.sym} 220 5230 0 1 {name=l401 lab=nc1}
C {lab_pin.sym} 220 5200 0 1 {name=l402 lab=VSS}
T {nand: minimum} 260 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 5200 0 0 {name=M100 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 5170 0 1 {name=l403 lab=nc1}
C {lab_pin.sym} 700 5200 0 0 {name=l404 lab=ready3}
C {lab_pin.sym} 740 5230 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 740 5200 0 1 {name=l406 lab=VSS}
T {nand: minimum} 780 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 5200 0 0 {name=M101 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 5230 0 1 {name=l407 lab=clkcn}
C {lab_pin.sym} 1220 5200 0 0 {name=l408 lab=req}
C {lab_pin.sym} 1260 5170 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 1260 5200 0 1 {name=l410 lab=VDD}
T {nand: fast clkc fall} 1300 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 5200 0 0 {name=M102 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 5230 0 1 {name=l411 lab=clkcn}
C {lab_pin.sym} 1740 5200 0 0 {name=l412 lab=ready3}
C {lab_pin.sym} 1780 5170 0 1 {name=l413 lab=VDD}
C {lab_pin.sym} 1780 5200 0 1 {name=l414 lab=VDD}
T {nand: fast clkc fall} 1820 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 5200 0 0 {name=M103 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 5170 0 1 {name=l415 lab=CLKC}
C {lab_pin.sym} 2260 5200 0 0 {name=l416 lab=clkcn}
C {lab_pin.sym} 2300 5230 0 1 {name=l417 lab=VSS}
C {lab_pin.sym} 2300 5200 0 1 {name=l418 lab=VSS}
T {comparator clock, about 20 fF} 2340 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 5200 0 0 {name=M104 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 5230 0 1 {name=l419 lab=CLKC}
C {lab_pin.sym} 2780 5200 0 0 {name=l420 lab=clkcn}
C {lab_pin.sym} 2820 5170 0 1 {name=l421 lab=VDD}
C {lab_pin.sym} 2820 5200 0 1 {name=l422 lab=VDD}
T {comparator clock, about 20 fF} 2860 5240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5460 0 0 {name=M105 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5430 0 1 {name=l423 lab=donen}
C {lab_pin.sym} 180 5460 0 0 {name=l424 lab=DONE0}
C {lab_pin.sym} 220 5490 0 1 {name=l425 lab=VSS}
C {lab_pin.sym} 220 5460 0 1 {name=l426 lab=VSS}
T {minimum load on slice 0} 260 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 5460 0 0 {name=M106 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 5490 0 1 {name=l427 lab=donen}
C {lab_pin.sym} 700 5460 0 0 {name=l428 lab=DONE0}
C {lab_pin.sym} 740 5430 0 1 {name=l429 lab=VDD}
C {lab_pin.sym} 740 5460 0 1 {name=l430 lab=VDD}
T {minimum load on slice 0} 780 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 5460 0 0 {name=M107 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 5430 0 1 {name=l431 lab=DONE}
C {lab_pin.sym} 1220 5460 0 0 {name=l432 lab=donen}
C {lab_pin.sym} 1260 5490 0 1 {name=l433 lab=VSS}
C {lab_pin.sym} 1260 5460 0 1 {name=l434 lab=VSS}
T {one cell input and wire} 1300 5500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 5460 0 0 {name=M108 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 5490 0 1 {name=l435 lab=DONE}
C {lab_pin.sym} 1740 5460 0 0 {name=l436 lab=donen}
C {lab_pin.sym} 1780 5430 0 1 {name=l437 lab=VDD}
C {lab_pin.sym} 1780 5460 0 1 {name=l438 lab=VDD}
T {one cell input and wire} 1820 5500 0 0 0.15 0.15 {}
