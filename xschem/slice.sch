v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 120 780 0 0 {name=p1 lab=CP}
C {ipin.sym} 120 820 0 0 {name=p2 lab=CN}
C {ipin.sym} 120 860 0 0 {name=p3 lab=IDLE}
C {ipin.sym} 120 900 0 0 {name=p4 lab=ENI}
C {opin.sym} 120 940 0 0 {name=p5 lab=ENO}
C {ipin.sym} 120 980 0 0 {name=p6 lab=RST}
C {iopin.sym} 120 1020 0 0 {name=p7 lab=WAIT}
C {opin.sym} 120 1060 0 0 {name=p8 lab=LP}
C {opin.sym} 120 1100 0 0 {name=p9 lab=LN}
C {opin.sym} 120 1140 0 0 {name=p10 lab=LPB}
C {opin.sym} 120 1180 0 0 {name=p11 lab=LNB}
C {opin.sym} 120 1220 0 0 {name=p12 lab=D}
C {iopin.sym} 120 1260 0 0 {name=p13 lab=VDD}
C {iopin.sym} 120 1300 0 0 {name=p14 lab=VSS}
N -100 0 5710 0 {}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=VDD}
N -100 520 6110 520 {}
C {lab_pin.sym} -100 520 0 0 {name=l2 lab=VSS}
N 3700 700 5310 700 {}
C {lab_pin.sym} 3700 700 0 0 {name=l3 lab=VDD}
N 3700 1220 5310 1220 {}
C {lab_pin.sym} 3700 1220 0 0 {name=l4 lab=VSS}
T {arming latch} -80 -150 0 0 0.4 0.4 {}
T {sets only while idle is high, so the decision that closed the slice before never reaches this window} -80 -100 0 0 0.25 0.25 {}
N 20 60 20 0 {}
N 20 90 110 90 {}
N 110 90 110 0 {}
N 320 60 320 0 {}
N 320 90 410 90 {}
N 410 90 410 0 {}
N 320 190 410 190 {}
N 410 190 410 90 {}
N 20 330 110 330 {}
N 110 330 110 430 {}
N 20 460 20 520 {}
N 20 430 110 430 {}
N 110 430 110 520 {}
N 320 360 320 520 {}
N 320 330 410 330 {}
N 410 330 410 520 {}
T {pull-up in series
with M6} 120 100 0 0 0.15 0.15 {}
T {pull-up in series
with M6} 420 100 0 0 0.15 0.15 {}
T {series pull-up} 420 200 0 0 0.15 0.15 {}
T {set stack, small} 120 340 0 0 0.15 0.15 {}
T {set stack, small} 120 440 0 0 0.15 0.15 {}
T {hold, minimum, static} 420 340 0 0 0.15 0.15 {}
N -60 90 -60 210 {}
N -60 210 -60 330 {}
N -60 90 -20 90 {}
N -60 330 -20 330 {}
N -100 210 -60 210 {}
C {lab_pin.sym} -100 210 0 0 {name=l5 lab=ENI}
N -80 430 -20 430 {}
C {lab_pin.sym} -80 430 0 0 {name=l6 lab=IDLE}
N 240 90 280 90 {}
C {lab_pin.sym} 240 90 0 0 {name=l7 lab=IDLE}
N 20 120 20 140 {}
N 20 140 180 140 {}
N 180 140 320 140 {}
C {lab_wire.sym} 180 140 0 0 {name=l8 lab=pset}
N 320 120 320 140 {}
N 320 140 320 160 {}
N 20 360 20 380 {}
N 20 380 20 400 {}
C {lab_wire.sym} 20 380 0 0 {name=l9 lab=set}
N 320 220 320 240 {}
N 320 240 320 260 {}
N 320 260 320 300 {}
N 20 300 20 260 {}
N 20 260 320 260 {}
N 240 190 240 280 {}
N 240 280 240 330 {}
N 240 190 280 190 {}
N 240 330 280 330 {}
N 720 60 720 0 {}
N 720 90 810 90 {}
N 810 90 810 0 {}
N 720 190 810 190 {}
N 810 190 810 90 {}
N 720 360 720 520 {}
N 720 330 810 330 {}
N 810 330 810 520 {}
N 1020 360 1020 520 {}
N 1020 330 1110 330 {}
N 1110 330 1110 520 {}
T {series pair sets
the arming delay} 820 100 0 0 0.15 0.15 {}
T {series pair sets
the arming delay} 820 200 0 0 0.15 0.15 {}
T {minimum, static} 820 340 0 0 0.15 0.15 {}
T {reset, minimum,
not timed} 1120 340 0 0 0.15 0.15 {}
N 640 90 680 90 {}
C {lab_pin.sym} 640 90 0 0 {name=l10 lab=RST}
N 940 330 980 330 {}
C {lab_pin.sym} 940 330 0 0 {name=l11 lab=RST}
N 720 120 720 140 {}
N 720 140 720 160 {}
C {lab_wire.sym} 720 140 0 0 {name=l12 lab=pnor}
N 320 240 560 240 {}
N 560 240 640 240 {}
C {lab_wire.sym} 560 240 0 0 {name=l13 lab=armb}
N 640 190 640 240 {}
N 640 240 640 330 {}
N 640 190 680 190 {}
N 640 330 680 330 {}
N 720 220 720 260 {}
N 720 260 720 280 {}
N 720 280 720 300 {}
N 1020 300 1020 260 {}
N 1020 260 720 260 {}
N 720 280 240 280 {}
T {domino and eno} 1320 -150 0 0 0.4 0.4 {}
T {x falls on the resolved latch, not on cp or cn, so the window closes only after lp or ln has settled} 1320 -100 0 0 0.25 0.25 {}
N 1420 160 1420 0 {}
N 1420 190 1510 190 {}
N 1510 190 1510 0 {}
N 2020 60 2020 0 {}
N 2020 90 2110 90 {}
N 2110 90 2110 0 {}
N 2320 160 2320 0 {}
N 2320 190 2410 190 {}
N 2410 190 2410 0 {}
N 1420 360 1420 520 {}
N 1420 330 1510 330 {}
N 1510 330 1510 520 {}
N 1720 360 1720 520 {}
N 1720 330 1810 330 {}
N 1810 330 1810 520 {}
N 2020 460 2020 520 {}
N 2020 430 2110 430 {}
N 2110 430 2110 520 {}
T {precharge while
not armed} 1520 200 0 0 0.15 0.15 {}
T {discharge from
the resolved latch} 1520 340 0 0 0.15 0.15 {}
T {discharge from
the resolved latch} 1820 340 0 0 0.15 0.15 {}
T {drives the next slice
and the keeper} 2120 100 0 0 0.15 0.15 {}
T {drives the next slice
and the keeper} 2120 440 0 0 0.15 0.15 {}
T {keeper, long l so
M13 and M14 win} 2420 200 0 0 0.15 0.15 {}
N 1020 260 1200 260 {}
N 1200 260 1340 260 {}
N 1340 260 1340 190 {}
N 1340 190 1380 190 {}
C {lab_wire.sym} 1200 260 0 0 {name=l14 lab=armed}
N 1340 330 1380 330 {}
C {lab_pin.sym} 1340 330 0 0 {name=l15 lab=LPB}
N 1640 330 1680 330 {}
C {lab_pin.sym} 1640 330 0 0 {name=l16 lab=LNB}
N 1420 220 1420 260 {}
N 1420 260 1420 300 {}
N 1720 300 1720 260 {}
N 1720 260 1420 260 {}
N 1720 260 1860 260 {}
N 1860 260 1940 260 {}
C {lab_wire.sym} 1860 260 0 0 {name=l17 lab=x}
N 1940 90 1940 260 {}
N 1940 260 1940 320 {}
N 1940 320 1940 430 {}
N 1940 90 1980 90 {}
N 1940 430 1980 430 {}
N 2020 120 2020 190 {}
N 2020 190 2020 400 {}
N 2020 190 2200 190 {}
N 2200 190 2280 190 {}
C {lab_wire.sym} 2200 190 0 0 {name=l18 lab=ENO}
N 1940 320 2320 320 {}
N 2320 220 2320 250 {}
N 2320 250 2320 320 {}
N 2320 320 2320 430 {}
T {window} 2620 -150 0 0 0.4 0.4 {}
N 2720 160 2720 0 {}
N 2720 190 2810 190 {}
N 2810 190 2810 0 {}
N 3020 160 3020 0 {}
N 3020 190 3110 190 {}
N 3110 190 3110 0 {}
N 3420 60 3420 0 {}
N 3420 90 3510 90 {}
N 3510 90 3510 0 {}
N 3020 460 3020 520 {}
N 3020 430 3110 430 {}
N 3110 430 3110 520 {}
N 3420 460 3420 520 {}
N 3420 430 3510 430 {}
N 3510 430 3510 520 {}
N 3020 330 3110 330 {}
N 3110 330 3110 430 {}
T {nand pull-up} 2820 200 0 0 0.15 0.15 {}
T {nand pull-up} 3120 200 0 0 0.15 0.15 {}
T {nand stack, closes
the window fast} 3120 340 0 0 0.15 0.15 {}
T {nand stack, closes
the window fast} 3120 440 0 0 0.15 0.15 {}
T {drives two gates and
the wait device} 3520 100 0 0 0.15 0.15 {}
T {drives two gates and
the wait device} 3520 440 0 0 0.15 0.15 {}
N 2320 250 2640 250 {}
N 2640 250 2640 190 {}
N 2640 190 2680 190 {}
N 2320 430 2980 430 {}
N 2940 190 2980 190 {}
C {lab_pin.sym} 2940 190 0 0 {name=l19 lab=armed}
N 2940 330 2980 330 {}
C {lab_pin.sym} 2940 330 0 0 {name=l20 lab=armed}
N 3020 360 3020 380 {}
N 3020 380 3020 400 {}
C {lab_wire.sym} 3020 380 0 0 {name=l21 lab=nwin}
N 3020 220 3020 260 {}
N 3020 260 3020 280 {}
N 3020 280 3020 300 {}
N 2720 220 2720 260 {}
N 2720 260 3020 260 {}
N 3020 280 3200 280 {}
N 3200 280 3340 280 {}
C {lab_wire.sym} 3200 280 0 0 {name=l22 lab=windowb}
N 3340 90 3340 280 {}
N 3340 280 3340 300 {}
N 3340 300 3340 430 {}
N 3340 90 3380 90 {}
N 3340 430 3380 430 {}
N 3420 120 3420 200 {}
N 3420 200 3420 400 {}
N 3420 200 3640 200 {}
N 3640 200 3760 200 {}
N 3760 200 3760 100 {}
N 3760 100 4100 100 {}
N 4100 100 4100 190 {}
N 4100 190 4140 190 {}
C {lab_wire.sym} 3640 200 0 0 {name=l23 lab=window}
N 3340 300 3840 300 {}
T {input gates and hold-low} 3700 -150 0 0 0.4 0.4 {}
N 3920 190 3990 190 {}
C {lab_pin.sym} 3990 190 0 1 {name=l24 lab=VDD}
N 4180 190 4250 190 {}
C {lab_pin.sym} 4250 190 0 1 {name=l25 lab=VSS}
N 4180 460 4180 520 {}
N 4180 430 4270 430 {}
N 4270 430 4270 520 {}
N 3920 160 3920 130 {}
N 3920 130 3960 130 {}
C {lab_pin.sym} 3960 130 0 1 {name=l26 lab=CP}
N 4180 160 4180 130 {}
N 4180 130 4220 130 {}
C {lab_pin.sym} 4220 130 0 1 {name=l27 lab=CP}
N 3920 220 3920 250 {}
N 3920 250 4180 250 {}
N 4180 220 4180 250 {}
N 4180 250 4180 330 {}
N 4180 330 4180 400 {}
N 3840 190 3880 190 {}
N 3840 190 3840 300 {}
N 3840 300 3840 430 {}
N 3840 430 4140 430 {}
T {carries the edge above
mid-rail at ss_cold} 3940 270 0 0 0.15 0.15 {}
T {l=0.25u lowers vth, narrow
for the load on cp} 4200 270 0 0 0.15 0.15 {}
T {hold-low, minimum,
stronger than leakage} 4280 440 0 0 0.15 0.15 {}
N 3920 890 3990 890 {}
C {lab_pin.sym} 3990 890 0 1 {name=l28 lab=VDD}
N 4180 890 4250 890 {}
C {lab_pin.sym} 4250 890 0 1 {name=l29 lab=VSS}
N 4180 1160 4180 1220 {}
N 4180 1130 4270 1130 {}
N 4270 1130 4270 1220 {}
N 3920 860 3920 830 {}
N 3920 830 3960 830 {}
C {lab_pin.sym} 3960 830 0 1 {name=l30 lab=CN}
N 4180 860 4180 830 {}
N 4180 830 4220 830 {}
C {lab_pin.sym} 4220 830 0 1 {name=l31 lab=CN}
N 3920 920 3920 950 {}
N 3920 950 4180 950 {}
N 4180 920 4180 950 {}
N 4180 950 4180 1030 {}
N 4180 1030 4180 1100 {}
N 3840 890 3880 890 {}
N 3840 890 3840 1000 {}
N 3840 1000 3840 1130 {}
N 3840 1130 4140 1130 {}
N 4100 800 4100 890 {}
N 4100 890 4140 890 {}
C {lab_pin.sym} 4100 800 0 0 {name=l32 lab=window}
N 3800 1000 3840 1000 {}
C {lab_pin.sym} 3800 1000 0 0 {name=l33 lab=windowb}
T {carries the edge above
mid-rail at ss_cold} 3940 970 0 0 0.15 0.15 {}
T {l=0.25u lowers vth, narrow
for the load on cn} 4200 970 0 0 0.15 0.15 {}
T {hold-low, minimum,
stronger than leakage} 4280 1140 0 0 0.15 0.15 {}
T {dac latch, p side} 4540 -150 0 0 0.4 0.4 {}
T {dac latch, n side} 4540 600 0 0 0.4 0.4 {}
N 4620 160 4620 0 {}
N 4620 190 4710 190 {}
N 4710 190 4710 0 {}
N 4920 60 4920 0 {}
N 4920 90 5010 90 {}
N 5010 90 5010 0 {}
N 5220 60 5220 0 {}
N 5220 90 5310 90 {}
N 5310 90 5310 0 {}
N 4620 360 4620 520 {}
N 4620 330 4710 330 {}
N 4710 330 4710 520 {}
N 4920 460 4920 520 {}
N 4920 430 5010 430 {}
N 5010 430 5010 520 {}
N 5220 460 5220 520 {}
N 5220 430 5310 430 {}
N 5310 430 5310 520 {}
T {reset, wins over M34} 4720 200 0 0 0.15 0.15 {}
T {l=0.18u for drive at
ss_cold, overpowers M33} 4720 340 0 0 0.15 0.15 {}
T {skewed for a fast
lpb rise} 5020 100 0 0 0.15 0.15 {}
T {skewed for a fast
lpb rise} 5020 440 0 0 0.15 0.15 {}
T {weak, loses to M29} 5320 100 0 0 0.15 0.15 {}
T {weak, loses to M30} 5320 440 0 0 0.15 0.15 {}
N 4540 190 4580 190 {}
C {lab_pin.sym} 4540 190 0 0 {name=l34 lab=armed}
N 4180 330 4440 330 {}
N 4440 330 4580 330 {}
C {lab_wire.sym} 4440 330 0 0 {name=l35 lab=inp}
N 4620 220 4620 260 {}
N 4620 260 4620 300 {}
N 4620 260 4760 260 {}
N 4760 260 4840 260 {}
C {lab_wire.sym} 4760 260 0 0 {name=l36 lab=LP}
N 4840 90 4840 200 {}
N 4840 200 4840 260 {}
N 4840 260 4840 430 {}
N 4840 90 4880 90 {}
N 4840 430 4880 430 {}
N 4920 120 4920 300 {}
N 4920 300 4920 400 {}
N 4920 300 5060 300 {}
N 5060 300 5140 300 {}
C {lab_wire.sym} 5060 300 0 0 {name=l37 lab=LPB}
N 5140 90 5140 300 {}
N 5140 300 5140 430 {}
N 5140 90 5180 90 {}
N 5140 430 5180 430 {}
N 5220 120 5220 200 {}
N 5220 200 5220 260 {}
N 5220 260 5220 400 {}
N 5220 200 4840 200 {}
N 4620 860 4620 700 {}
N 4620 890 4710 890 {}
N 4710 890 4710 700 {}
N 4920 760 4920 700 {}
N 4920 790 5010 790 {}
N 5010 790 5010 700 {}
N 5220 760 5220 700 {}
N 5220 790 5310 790 {}
N 5310 790 5310 700 {}
N 4620 1060 4620 1220 {}
N 4620 1030 4710 1030 {}
N 4710 1030 4710 1220 {}
N 4920 1160 4920 1220 {}
N 4920 1130 5010 1130 {}
N 5010 1130 5010 1220 {}
N 5220 1160 5220 1220 {}
N 5220 1130 5310 1130 {}
N 5310 1130 5310 1220 {}
T {reset, wins over M40} 4720 900 0 0 0.15 0.15 {}
T {l=0.18u for drive at
ss_cold, overpowers M39} 4720 1040 0 0 0.15 0.15 {}
T {skewed for a fast
lnb rise} 5020 800 0 0 0.15 0.15 {}
T {skewed for a fast
lnb rise} 5020 1140 0 0 0.15 0.15 {}
T {weak, loses to M35} 5320 800 0 0 0.15 0.15 {}
T {weak, loses to M36} 5320 1140 0 0 0.15 0.15 {}
N 4540 890 4580 890 {}
C {lab_pin.sym} 4540 890 0 0 {name=l38 lab=armed}
N 4180 1030 4440 1030 {}
N 4440 1030 4580 1030 {}
C {lab_wire.sym} 4440 1030 0 0 {name=l39 lab=inn}
N 4620 920 4620 960 {}
N 4620 960 4620 1000 {}
N 4620 960 4760 960 {}
N 4760 960 4840 960 {}
C {lab_wire.sym} 4760 960 0 0 {name=l40 lab=LN}
N 4840 790 4840 900 {}
N 4840 900 4840 960 {}
N 4840 960 4840 1130 {}
N 4840 790 4880 790 {}
N 4840 1130 4880 1130 {}
N 4920 820 4920 1000 {}
N 4920 1000 4920 1100 {}
N 4920 1000 5060 1000 {}
N 5060 1000 5140 1000 {}
C {lab_wire.sym} 5060 1000 0 0 {name=l41 lab=LNB}
N 5140 790 5140 1000 {}
N 5140 1000 5140 1130 {}
N 5140 790 5180 790 {}
N 5140 1130 5180 1130 {}
N 5220 820 5220 900 {}
N 5220 900 5220 960 {}
N 5220 960 5220 1100 {}
N 5220 900 4840 900 {}
T {wait pull-down and code buffer} 5480 -150 0 0 0.4 0.4 {}
N 5620 160 5620 0 {}
N 5620 190 5710 190 {}
N 5710 190 5710 0 {}
N 5620 360 5620 520 {}
N 5620 330 5710 330 {}
N 5710 330 5710 520 {}
N 6020 360 6020 520 {}
N 6020 330 6110 330 {}
N 6110 330 6110 520 {}
T {one cell input
and 20 fF} 5720 200 0 0 0.15 0.15 {}
T {one cell input
and 20 fF} 5720 340 0 0 0.15 0.15 {}
T {holds wait near 0.1 V
against the head pull-up} 6120 340 0 0 0.15 0.15 {}
N 5220 260 5540 260 {}
N 5540 190 5540 260 {}
N 5540 260 5540 330 {}
N 5540 190 5580 190 {}
N 5540 330 5580 330 {}
N 5620 220 5620 260 {}
N 5620 260 5620 300 {}
N 5620 260 5700 260 {}
C {lab_pin.sym} 5700 260 0 1 {name=l42 lab=D}
N 5940 330 5980 330 {}
C {lab_pin.sym} 5940 330 0 0 {name=l43 lab=window}
N 6020 300 6020 240 {}
N 6020 240 6060 240 {}
C {lab_pin.sym} 6060 240 0 1 {name=l44 lab=WAIT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 330 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 90 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 90 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 190 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 330 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 330 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 90 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 190 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 190 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 190 0 0 {name=M12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 330 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 330 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 430 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 90 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 330 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 430 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 190 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 190 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 430 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 90 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 190 0 0 {name=M23 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 190 2 1 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 430 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 890 0 0 {name=M26 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 890 2 1 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1130 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 330 0 0 {name=M29 l=0.18u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 190 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 430 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 90 0 0 {name=M32 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 90 0 0 {name=M33 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 430 0 0 {name=M34 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1030 0 0 {name=M35 l=0.18u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 890 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1130 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 790 0 0 {name=M38 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 790 0 0 {name=M39 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1130 0 0 {name=M40 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 330 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 330 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 190 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
