v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1060 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1180 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 940 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 940 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1060 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 940 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 2 1 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 110 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 230 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -10 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -10 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 560 0 1 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 440 0 1 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 500 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 500 2 1 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 2 1 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 110 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 110 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -130 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -10 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 560 0 1 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 440 0 1 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 500 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 500 2 1 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1700 2 1 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1810 0 0 {name=M35 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1930 0 0 {name=M36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1690 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1690 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 2260 0 1 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 2140 0 1 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2200 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2200 2 1 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1700 2 1 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1810 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1810 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1570 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1690 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 2260 0 1 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 2140 0 1 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 2200 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 2200 2 1 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 110 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 230 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 350 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -10 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -10 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -10 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 110 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -10 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 560 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 440 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 560 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 440 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1810 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1930 0 0 {name=M66 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 2050 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 1690 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1690 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 1690 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 1810 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1690 0 0 {name=M72 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 1810 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 1690 0 0 {name=M74 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3460 0 0 {name=M75 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3340 0 0 {name=M76 l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3180 0 0 {name=M77 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 3300 0 0 {name=M78 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 4060 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 4060 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3820 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3940 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3460 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3340 0 0 {name=M84 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3460 0 0 {name=M85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3340 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3340 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3460 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3580 0 0 {name=M107 l=4u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 3460 0 0 {name=C1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3460 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3340 0 0 {name=M90 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3340 0 0 {name=M91 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 3340 0 0 {name=M92 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3460 0 0 {name=M93 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3700 0 0 {name=M108 l=4u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3580 0 0 {name=M94 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 3460 0 0 {name=C2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 3460 0 0 {name=M95 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 3340 0 0 {name=M96 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 3460 0 0 {name=M97 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 3580 0 0 {name=M98 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 3340 0 0 {name=M99 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3340 0 0 {name=M100 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 3460 0 0 {name=M101 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 3340 0 0 {name=M102 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 3460 0 0 {name=M103 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 3340 0 0 {name=M104 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 3460 0 0 {name=M105 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 3340 0 0 {name=M106 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock, power-down and enable inputs} -40 -400 0 0 0.4 0.4 {}
N 120 -60 120 -90 {}
N 120 60 120 90 {}
N 120 -90 120 -110 {}
C {lab_pin.sym} 120 -110 0 1 {name=l1 lab=VDD}
N 120 90 120 110 {}
C {lab_pin.sym} 120 110 0 1 {name=l2 lab=VSS}
N 80 -60 60 -60 {}
N 60 -60 60 60 {}
N 60 60 80 60 {}
N 120 -30 120 30 {}
N -200 0 60 0 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
N 420 -60 420 -90 {}
N 420 60 420 90 {}
N 420 -90 420 -110 {}
C {lab_pin.sym} 420 -110 0 1 {name=l3 lab=VDD}
N 420 90 420 110 {}
C {lab_pin.sym} 420 110 0 1 {name=l4 lab=VSS}
N 380 -60 360 -60 {}
N 360 -60 360 60 {}
N 360 60 380 60 {}
N 420 -30 420 30 {}
N 120 0 360 0 {}
C {lab_wire.sym} 260 0 0 0 {name=l5 lab=clkb}
N 420 0 560 0 {}
C {lab_pin.sym} 560 0 0 1 {name=l6 lab=clk}
T {M1 to M4 clock input:
drives two flops} 40 130 0 0 0.18 0.18 {}
N 120 440 120 410 {}
N 120 560 120 590 {}
N 120 410 120 390 {}
C {lab_pin.sym} 120 390 0 1 {name=l7 lab=VDD}
N 120 590 120 610 {}
C {lab_pin.sym} 120 610 0 1 {name=l8 lab=VSS}
N 80 440 60 440 {}
N 60 440 60 560 {}
N 60 560 80 560 {}
N 120 470 120 530 {}
N -200 500 60 500 {}
C {ipin.sym} -200 500 0 0 {name=p3 lab=PD}
N 120 500 260 500 {}
C {lab_pin.sym} 260 500 0 1 {name=l9 lab=pdb}
T {M5, M6 pdb:
five gate loads} 40 630 0 0 0.18 0.18 {}
N 160 940 160 910 {}
N 160 910 160 890 {}
C {lab_pin.sym} 160 890 0 1 {name=l10 lab=VDD}
N 400 940 400 910 {}
N 400 910 400 890 {}
C {lab_pin.sym} 400 890 0 1 {name=l11 lab=VDD}
N 160 1090 160 1150 {}
N 160 1210 160 1230 {}
C {lab_pin.sym} 160 1230 0 1 {name=l12 lab=VSS}
N 160 1060 280 1060 {}
C {lab_pin.sym} 280 1060 0 1 {name=l13 lab=VSS}
N 160 1180 160 1210 {}
N 160 970 400 970 {}
N 160 970 160 1030 {}
N 120 940 100 940 {}
N 100 940 100 1060 {}
N 100 1060 120 1060 {}
N -200 1000 100 1000 {}
C {ipin.sym} -200 1000 0 0 {name=p2 lab=EN}
C {lab_pin.sym} 360 940 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 120 1180 0 0 {name=l15 lab=pdb}
C {lab_wire.sym} 160 1120 0 0 {name=l16 lab=nen}
T {M7 to M10 enable nand:
minimum} 200 1250 0 0 0.18 0.18 {}
N 740 940 740 910 {}
N 740 1060 740 1090 {}
N 740 910 740 890 {}
C {lab_pin.sym} 740 890 0 1 {name=l17 lab=VDD}
N 740 1090 740 1110 {}
C {lab_pin.sym} 740 1110 0 1 {name=l18 lab=VSS}
N 700 940 680 940 {}
N 680 940 680 1060 {}
N 680 1060 700 1060 {}
N 740 970 740 1030 {}
N 160 1000 680 1000 {}
C {lab_wire.sym} 460 1000 0 0 {name=l19 lab=enb}
T {M11, M12: drive the
enq flop input} 660 1130 0 0 0.18 0.18 {}
T {enq flop, taken in at clk falling} 1160 -400 0 0 0.4 0.4 {}
N 1220 -30 1220 -50 {}
N 1220 -50 1460 -50 {}
N 1460 -50 1460 -30 {}
N 1220 30 1220 50 {}
N 1220 50 1460 50 {}
N 1460 50 1460 30 {}
N 1220 0 1320 0 {}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=VSS}
N 1460 0 1560 0 {}
C {lab_pin.sym} 1560 0 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1420 0 0 0 {name=l23 lab=clkb}
N 1780 -10 1780 -40 {}
N 1780 -40 1780 -60 {}
C {lab_pin.sym} 1780 -60 0 1 {name=l24 lab=VDD}
N 2020 -10 2020 -40 {}
N 2020 -40 2020 -60 {}
C {lab_pin.sym} 2020 -60 0 1 {name=l25 lab=VDD}
N 1780 140 1780 200 {}
N 1780 260 1780 280 {}
C {lab_pin.sym} 1780 280 0 1 {name=l26 lab=VSS}
N 1780 110 1900 110 {}
C {lab_pin.sym} 1900 110 0 1 {name=l27 lab=VSS}
N 1780 230 1780 260 {}
N 1780 20 2020 20 {}
N 1780 20 1780 80 {}
N 1740 -10 1720 -10 {}
N 1720 -10 1720 110 {}
N 1720 110 1740 110 {}
N 1460 50 1720 50 {}
C {lab_wire.sym} 1530 50 0 0 {name=l28 lab=enqa}
C {lab_pin.sym} 1980 -10 0 0 {name=l29 lab=pdb}
C {lab_pin.sym} 1740 230 0 0 {name=l30 lab=pdb}
C {lab_wire.sym} 1780 170 0 0 {name=l31 lab=enqnand}
T {M13, M14 master gate:
minimum} 1220 120 0 0 0.18 0.18 {}
T {M15, M16 master nand: clear
forces a stored 0
M17, M18: minimum} 1840 300 0 0 0.18 0.18 {}
N 2420 -30 2420 -50 {}
N 2420 -50 2660 -50 {}
N 2660 -50 2660 -30 {}
N 2420 30 2420 50 {}
N 2420 50 2660 50 {}
N 2660 50 2660 30 {}
N 2420 0 2520 0 {}
C {lab_pin.sym} 2520 0 0 1 {name=l32 lab=VSS}
N 2660 0 2760 0 {}
C {lab_pin.sym} 2760 0 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 2620 0 0 0 {name=l35 lab=clk}
N 1780 50 2320 50 {}
N 2320 50 2320 -50 {}
N 2320 -50 2420 -50 {}
C {lab_wire.sym} 2320 0 0 0 {name=l36 lab=enqab}
T {M23, M24 slave gate:
minimum} 2420 120 0 0 0.18 0.18 {}
N 2200 440 2200 410 {}
N 2200 560 2200 590 {}
N 2200 410 2200 390 {}
C {lab_pin.sym} 2200 390 0 1 {name=l37 lab=VDD}
N 2200 590 2200 610 {}
C {lab_pin.sym} 2200 610 0 1 {name=l38 lab=VSS}
N 2240 440 2260 440 {}
N 2260 440 2260 560 {}
N 2260 560 2240 560 {}
N 2200 470 2200 530 {}
N 2320 50 2320 500 {}
N 2320 500 2260 500 {}
N 1660 470 1660 450 {}
N 1660 450 1900 450 {}
N 1900 450 1900 470 {}
N 1660 530 1660 550 {}
N 1660 550 1900 550 {}
N 1900 550 1900 530 {}
N 1660 500 1760 500 {}
C {lab_pin.sym} 1760 500 0 1 {name=l39 lab=VSS}
N 1900 500 2000 500 {}
C {lab_pin.sym} 2000 500 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1620 500 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 1860 500 0 0 {name=l42 lab=clk}
N 2200 500 2060 500 {}
N 2060 500 2060 450 {}
N 2060 450 1900 450 {}
C {lab_wire.sym} 1980 450 0 0 {name=l43 lab=enqaf}
N 1660 550 1600 550 {}
N 1600 550 1600 50 {}
T {M19, M20 master
feedback: minimum} 2260 640 0 0 0.18 0.18 {}
T {M21, M22 master feedback
gate: minimum} 1660 620 0 0 0.18 0.18 {}
N 2980 110 2980 140 {}
N 2980 140 2980 160 {}
C {lab_pin.sym} 2980 160 0 1 {name=l44 lab=VSS}
N 3220 110 3220 140 {}
N 3220 140 3220 160 {}
C {lab_pin.sym} 3220 160 0 1 {name=l45 lab=VSS}
N 2980 -40 2980 -100 {}
N 2980 -160 2980 -180 {}
C {lab_pin.sym} 2980 -180 0 1 {name=l46 lab=VDD}
N 2980 -10 3100 -10 {}
C {lab_pin.sym} 3100 -10 0 1 {name=l47 lab=VDD}
N 2980 -130 2980 -160 {}
N 2980 80 3220 80 {}
N 2980 80 2980 20 {}
N 2940 110 2920 110 {}
N 2920 110 2920 -10 {}
N 2920 -10 2940 -10 {}
N 2660 50 2920 50 {}
C {lab_wire.sym} 2730 50 0 0 {name=l48 lab=enqs}
C {lab_pin.sym} 3180 110 0 0 {name=l49 lab=PD}
C {lab_pin.sym} 2940 -130 0 0 {name=l50 lab=PD}
C {lab_wire.sym} 2980 -70 0 0 {name=l51 lab=enqnor}
T {M25, M26 slave nor: clear
forces q low
M27, M28: series pair} 3040 200 0 0 0.18 0.18 {}
N 3400 440 3400 410 {}
N 3400 560 3400 590 {}
N 3400 410 3400 390 {}
C {lab_pin.sym} 3400 390 0 1 {name=l52 lab=VDD}
N 3400 590 3400 610 {}
C {lab_pin.sym} 3400 610 0 1 {name=l53 lab=VSS}
N 3440 440 3460 440 {}
N 3460 440 3460 560 {}
N 3460 560 3440 560 {}
N 3400 470 3400 530 {}
N 2980 50 3520 50 {}
N 3520 50 3520 500 {}
N 3520 500 3460 500 {}
C {lab_wire.sym} 3440 50 0 0 {name=l54 lab=enq}
N 2860 470 2860 450 {}
N 2860 450 3100 450 {}
N 3100 450 3100 470 {}
N 2860 530 2860 550 {}
N 2860 550 3100 550 {}
N 3100 550 3100 530 {}
N 2860 500 2960 500 {}
C {lab_pin.sym} 2960 500 0 1 {name=l55 lab=VSS}
N 3100 500 3200 500 {}
C {lab_pin.sym} 3200 500 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 2820 500 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 3060 500 0 0 {name=l58 lab=clkb}
N 3400 500 3260 500 {}
N 3260 500 3260 450 {}
N 3260 450 3100 450 {}
C {lab_wire.sym} 3180 450 0 0 {name=l59 lab=enqsf}
N 2860 550 2800 550 {}
N 2800 550 2800 50 {}
T {M29, M30 slave
feedback: minimum} 3460 640 0 0 0.18 0.18 {}
T {M31, M32 slave feedback
gate: minimum} 2860 620 0 0 0.18 0.18 {}
N 740 1000 900 1000 {}
N 900 1000 900 -50 {}
N 900 -50 1220 -50 {}
C {lab_wire.sym} 900 400 0 0 {name=l60 lab=enable}
T {samp and sampb drivers} 4000 -400 0 0 0.4 0.4 {}
N 4180 -10 4180 -40 {}
N 4180 -40 4180 -60 {}
C {lab_pin.sym} 4180 -60 0 1 {name=l61 lab=VDD}
N 4420 -10 4420 -40 {}
N 4420 -40 4420 -60 {}
C {lab_pin.sym} 4420 -60 0 1 {name=l62 lab=VDD}
N 4660 -10 4660 -40 {}
N 4660 -40 4660 -60 {}
C {lab_pin.sym} 4660 -60 0 1 {name=l63 lab=VDD}
N 4180 140 4180 200 {}
N 4180 260 4180 320 {}
N 4180 380 4180 400 {}
C {lab_pin.sym} 4180 400 0 1 {name=l64 lab=VSS}
N 4180 110 4300 110 {}
C {lab_pin.sym} 4300 110 0 1 {name=l65 lab=VSS}
N 4180 230 4300 230 {}
C {lab_pin.sym} 4300 230 0 1 {name=l66 lab=VSS}
N 4180 350 4180 380 {}
N 4180 20 4420 20 {}
N 4420 20 4660 20 {}
N 4180 20 4180 80 {}
N 4140 -10 4120 -10 {}
N 4120 -10 4120 110 {}
N 4120 110 4140 110 {}
N 4120 50 4060 50 {}
N 4060 50 4060 -100 {}
C {lab_pin.sym} 4060 -100 0 0 {name=l67 lab=clk}
N 3520 50 3600 50 {}
N 3600 50 3600 230 {}
N 3600 230 4140 230 {}
N 3600 50 3600 -220 {}
N 3600 -220 4340 -220 {}
N 4340 -220 4340 -10 {}
N 4340 -10 4380 -10 {}
C {lab_pin.sym} 4620 -10 0 0 {name=l68 lab=pdb}
C {lab_pin.sym} 4140 350 0 0 {name=l69 lab=pdb}
C {lab_wire.sym} 4180 170 0 0 {name=l70 lab=ns1}
C {lab_wire.sym} 4180 290 0 0 {name=l71 lab=ns2}
T {M53 to M55: three in series
M56 to M58: nand pull-up} 4200 800 0 0 0.18 0.18 {}
N 5060 -10 5060 -40 {}
N 5060 110 5060 140 {}
N 5060 -40 5060 -60 {}
C {lab_pin.sym} 5060 -60 0 1 {name=l72 lab=VDD}
N 5060 140 5060 160 {}
C {lab_pin.sym} 5060 160 0 1 {name=l73 lab=VSS}
N 5020 -10 5000 -10 {}
N 5000 -10 5000 110 {}
N 5000 110 5020 110 {}
N 5060 20 5060 80 {}
N 4180 50 5000 50 {}
C {lab_wire.sym} 4900 50 0 0 {name=l74 lab=sampn}
N 5060 50 5300 50 {}
C {opin.sym} 5300 50 0 0 {name=p6 lab=SAMP}
T {M59, M60: two switch
inputs, about 60 fF} 4980 180 0 0 0.18 0.18 {}
N 5060 440 5060 410 {}
N 5060 560 5060 590 {}
N 5060 410 5060 390 {}
C {lab_pin.sym} 5060 390 0 1 {name=l75 lab=VDD}
N 5060 590 5060 610 {}
C {lab_pin.sym} 5060 610 0 1 {name=l76 lab=VSS}
N 5020 440 5000 440 {}
N 5000 440 5000 560 {}
N 5000 560 5020 560 {}
N 5060 470 5060 530 {}
N 4960 50 4960 500 {}
N 4960 500 5000 500 {}
N 5360 440 5360 410 {}
N 5360 560 5360 590 {}
N 5360 410 5360 390 {}
C {lab_pin.sym} 5360 390 0 1 {name=l77 lab=VDD}
N 5360 590 5360 610 {}
C {lab_pin.sym} 5360 610 0 1 {name=l78 lab=VSS}
N 5320 440 5300 440 {}
N 5300 440 5300 560 {}
N 5300 560 5320 560 {}
N 5360 470 5360 530 {}
N 5060 500 5300 500 {}
C {lab_wire.sym} 5200 500 0 0 {name=l79 lab=sampd}
N 5360 500 5600 500 {}
C {opin.sym} 5600 500 0 0 {name=p7 lab=SAMPB}
T {M61, M62: drive the
samp complement} 4980 630 0 0 0.18 0.18 {}
T {M63, M64: two switch
inputs, about 60 fF} 5280 630 0 0 0.18 0.18 {}
T {smpd flop, taken in at clk rising} 1160 1300 0 0 0.4 0.4 {}
N 1220 1670 1220 1650 {}
N 1220 1650 1460 1650 {}
N 1460 1650 1460 1670 {}
N 1220 1730 1220 1750 {}
N 1220 1750 1460 1750 {}
N 1460 1750 1460 1730 {}
N 1220 1700 1320 1700 {}
C {lab_pin.sym} 1320 1700 0 1 {name=l80 lab=VSS}
N 1460 1700 1560 1700 {}
C {lab_pin.sym} 1560 1700 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 1700 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 1420 1700 0 0 {name=l83 lab=clk}
N 1780 1690 1780 1660 {}
N 1780 1660 1780 1640 {}
C {lab_pin.sym} 1780 1640 0 1 {name=l84 lab=VDD}
N 2020 1690 2020 1660 {}
N 2020 1660 2020 1640 {}
C {lab_pin.sym} 2020 1640 0 1 {name=l85 lab=VDD}
N 1780 1840 1780 1900 {}
N 1780 1960 1780 1980 {}
C {lab_pin.sym} 1780 1980 0 1 {name=l86 lab=VSS}
N 1780 1810 1900 1810 {}
C {lab_pin.sym} 1900 1810 0 1 {name=l87 lab=VSS}
N 1780 1930 1780 1960 {}
N 1780 1720 2020 1720 {}
N 1780 1720 1780 1780 {}
N 1740 1690 1720 1690 {}
N 1720 1690 1720 1810 {}
N 1720 1810 1740 1810 {}
N 1460 1750 1720 1750 {}
C {lab_wire.sym} 1530 1750 0 0 {name=l88 lab=smpda}
C {lab_pin.sym} 1980 1690 0 0 {name=l89 lab=pdb}
C {lab_pin.sym} 1740 1930 0 0 {name=l90 lab=pdb}
C {lab_wire.sym} 1780 1870 0 0 {name=l91 lab=smpdnand}
T {M33, M34 master gate:
minimum} 1220 1820 0 0 0.18 0.18 {}
T {M35, M36 master nand: clear
forces a stored 0
M37, M38: minimum} 1840 2000 0 0 0.18 0.18 {}
N 2420 1670 2420 1650 {}
N 2420 1650 2660 1650 {}
N 2660 1650 2660 1670 {}
N 2420 1730 2420 1750 {}
N 2420 1750 2660 1750 {}
N 2660 1750 2660 1730 {}
N 2420 1700 2520 1700 {}
C {lab_pin.sym} 2520 1700 0 1 {name=l92 lab=VSS}
N 2660 1700 2760 1700 {}
C {lab_pin.sym} 2760 1700 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2380 1700 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 2620 1700 0 0 {name=l95 lab=clkb}
N 1780 1750 2320 1750 {}
N 2320 1750 2320 1650 {}
N 2320 1650 2420 1650 {}
C {lab_wire.sym} 2320 1700 0 0 {name=l96 lab=smpdab}
T {M43, M44 slave gate:
minimum} 2420 1820 0 0 0.18 0.18 {}
N 2200 2140 2200 2110 {}
N 2200 2260 2200 2290 {}
N 2200 2110 2200 2090 {}
C {lab_pin.sym} 2200 2090 0 1 {name=l97 lab=VDD}
N 2200 2290 2200 2310 {}
C {lab_pin.sym} 2200 2310 0 1 {name=l98 lab=VSS}
N 2240 2140 2260 2140 {}
N 2260 2140 2260 2260 {}
N 2260 2260 2240 2260 {}
N 2200 2170 2200 2230 {}
N 2320 1750 2320 2200 {}
N 2320 2200 2260 2200 {}
N 1660 2170 1660 2150 {}
N 1660 2150 1900 2150 {}
N 1900 2150 1900 2170 {}
N 1660 2230 1660 2250 {}
N 1660 2250 1900 2250 {}
N 1900 2250 1900 2230 {}
N 1660 2200 1760 2200 {}
C {lab_pin.sym} 1760 2200 0 1 {name=l99 lab=VSS}
N 1900 2200 2000 2200 {}
C {lab_pin.sym} 2000 2200 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1620 2200 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 1860 2200 0 0 {name=l102 lab=clkb}
N 2200 2200 2060 2200 {}
N 2060 2200 2060 2150 {}
N 2060 2150 1900 2150 {}
C {lab_wire.sym} 1980 2150 0 0 {name=l103 lab=smpdaf}
N 1660 2250 1600 2250 {}
N 1600 2250 1600 1750 {}
T {M39, M40 master
feedback: minimum} 2260 2340 0 0 0.18 0.18 {}
T {M41, M42 master feedback
gate: minimum} 1660 2320 0 0 0.18 0.18 {}
N 2980 1810 2980 1840 {}
N 2980 1840 2980 1860 {}
C {lab_pin.sym} 2980 1860 0 1 {name=l104 lab=VSS}
N 3220 1810 3220 1840 {}
N 3220 1840 3220 1860 {}
C {lab_pin.sym} 3220 1860 0 1 {name=l105 lab=VSS}
N 2980 1660 2980 1600 {}
N 2980 1540 2980 1520 {}
C {lab_pin.sym} 2980 1520 0 1 {name=l106 lab=VDD}
N 2980 1690 3100 1690 {}
C {lab_pin.sym} 3100 1690 0 1 {name=l107 lab=VDD}
N 2980 1570 2980 1540 {}
N 2980 1780 3220 1780 {}
N 2980 1780 2980 1720 {}
N 2940 1810 2920 1810 {}
N 2920 1810 2920 1690 {}
N 2920 1690 2940 1690 {}
N 2660 1750 2920 1750 {}
C {lab_wire.sym} 2730 1750 0 0 {name=l108 lab=smpds}
C {lab_pin.sym} 3180 1810 0 0 {name=l109 lab=PD}
C {lab_pin.sym} 2940 1570 0 0 {name=l110 lab=PD}
C {lab_wire.sym} 2980 1630 0 0 {name=l111 lab=smpdnor}
T {M45, M46 slave nor: clear
forces q low
M47, M48: series pair} 3040 1900 0 0 0.18 0.18 {}
N 3400 2140 3400 2110 {}
N 3400 2260 3400 2290 {}
N 3400 2110 3400 2090 {}
C {lab_pin.sym} 3400 2090 0 1 {name=l112 lab=VDD}
N 3400 2290 3400 2310 {}
C {lab_pin.sym} 3400 2310 0 1 {name=l113 lab=VSS}
N 3440 2140 3460 2140 {}
N 3460 2140 3460 2260 {}
N 3460 2260 3440 2260 {}
N 3400 2170 3400 2230 {}
N 2980 1750 3520 1750 {}
N 3520 1750 3520 2200 {}
N 3520 2200 3460 2200 {}
C {lab_wire.sym} 3440 1750 0 0 {name=l114 lab=smpd}
N 2860 2170 2860 2150 {}
N 2860 2150 3100 2150 {}
N 3100 2150 3100 2170 {}
N 2860 2230 2860 2250 {}
N 2860 2250 3100 2250 {}
N 3100 2250 3100 2230 {}
N 2860 2200 2960 2200 {}
C {lab_pin.sym} 2960 2200 0 1 {name=l115 lab=VSS}
N 3100 2200 3200 2200 {}
C {lab_pin.sym} 3200 2200 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 2820 2200 0 0 {name=l117 lab=clkb}
C {lab_pin.sym} 3060 2200 0 0 {name=l118 lab=clk}
N 3400 2200 3260 2200 {}
N 3260 2200 3260 2150 {}
N 3260 2150 3100 2150 {}
C {lab_wire.sym} 3180 2150 0 0 {name=l119 lab=smpdsf}
N 2860 2250 2800 2250 {}
N 2800 2250 2800 1750 {}
T {M49, M50 slave
feedback: minimum} 3460 2340 0 0 0.18 0.18 {}
T {M51, M52 slave feedback
gate: minimum} 2860 2320 0 0 0.18 0.18 {}
N 1220 1650 1100 1650 {}
N 1100 1650 1100 1400 {}
C {lab_pin.sym} 1100 1400 0 0 {name=l120 lab=enq}
T {rst and start drivers} 4000 1300 0 0 0.4 0.4 {}
N 4180 1690 4180 1660 {}
N 4180 1660 4180 1640 {}
C {lab_pin.sym} 4180 1640 0 1 {name=l121 lab=VDD}
N 4420 1690 4420 1660 {}
N 4420 1660 4420 1640 {}
C {lab_pin.sym} 4420 1640 0 1 {name=l122 lab=VDD}
N 4660 1690 4660 1660 {}
N 4660 1660 4660 1640 {}
C {lab_pin.sym} 4660 1640 0 1 {name=l123 lab=VDD}
N 4180 1840 4180 1900 {}
N 4180 1960 4180 2020 {}
N 4180 2080 4180 2100 {}
C {lab_pin.sym} 4180 2100 0 1 {name=l124 lab=VSS}
N 4180 1810 4300 1810 {}
C {lab_pin.sym} 4300 1810 0 1 {name=l125 lab=VSS}
N 4180 1930 4300 1930 {}
C {lab_pin.sym} 4300 1930 0 1 {name=l126 lab=VSS}
N 4180 2050 4180 2080 {}
N 4180 1720 4420 1720 {}
N 4420 1720 4660 1720 {}
N 4180 1720 4180 1780 {}
N 4140 1690 4120 1690 {}
N 4120 1690 4120 1810 {}
N 4120 1810 4140 1810 {}
N 4120 1750 4060 1750 {}
N 4060 1750 4060 1600 {}
C {lab_pin.sym} 4060 1600 0 0 {name=l127 lab=clkb}
N 3520 1750 3600 1750 {}
N 3600 1750 3600 1930 {}
N 3600 1930 4140 1930 {}
N 3600 1750 3600 1480 {}
N 3600 1480 4340 1480 {}
N 4340 1480 4340 1690 {}
N 4340 1690 4380 1690 {}
C {lab_pin.sym} 4620 1690 0 0 {name=l128 lab=pdb}
C {lab_pin.sym} 4140 2050 0 0 {name=l129 lab=pdb}
C {lab_wire.sym} 4180 1870 0 0 {name=l130 lab=nr1}
C {lab_wire.sym} 4180 1990 0 0 {name=l131 lab=nr2}
T {M65 to M67: three in series
M68 to M70: nand pull-up} 4200 2500 0 0 0.18 0.18 {}
N 5060 1690 5060 1660 {}
N 5060 1810 5060 1840 {}
N 5060 1660 5060 1640 {}
C {lab_pin.sym} 5060 1640 0 1 {name=l132 lab=VDD}
N 5060 1840 5060 1860 {}
C {lab_pin.sym} 5060 1860 0 1 {name=l133 lab=VSS}
N 5020 1690 5000 1690 {}
N 5000 1690 5000 1810 {}
N 5000 1810 5020 1810 {}
N 5060 1720 5060 1780 {}
N 4180 1750 5000 1750 {}
C {lab_wire.sym} 4900 1750 0 0 {name=l134 lab=rstn}
N 5360 1690 5360 1660 {}
N 5360 1810 5360 1840 {}
N 5360 1660 5360 1640 {}
C {lab_pin.sym} 5360 1640 0 1 {name=l135 lab=VDD}
N 5360 1840 5360 1860 {}
C {lab_pin.sym} 5360 1860 0 1 {name=l136 lab=VSS}
N 5320 1690 5300 1690 {}
N 5300 1690 5300 1810 {}
N 5300 1810 5320 1810 {}
N 5360 1720 5360 1780 {}
N 5060 1750 5300 1750 {}
N 5200 1750 5200 1960 {}
N 5200 1960 5600 1960 {}
C {opin.sym} 5600 1960 0 0 {name=p9 lab=START}
N 5360 1750 5600 1750 {}
C {opin.sym} 5600 1750 0 0 {name=p8 lab=RST}
T {M71, M72: slice 9 input
and the rst driver} 4980 2030 0 0 0.18 0.18 {}
T {M73, M74: ten slices and
wire, about 120 fF} 5300 1880 0 0 0.18 0.18 {}
T {wait keeper and pull-up} -40 2900 0 0 0.4 0.4 {}
T {The pull-up is on only while clkc or rst is high and loses to any open window.} -40 2950 0 0 0.18 0.18 {}
N 320 3340 320 3310 {}
N 320 3460 320 3490 {}
N 320 3310 320 3290 {}
C {lab_pin.sym} 320 3290 0 1 {name=l137 lab=VDD}
N 320 3490 320 3510 {}
C {lab_pin.sym} 320 3510 0 1 {name=l138 lab=VSS}
N 280 3340 260 3340 {}
N 260 3340 260 3460 {}
N 260 3460 280 3460 {}
N 320 3370 320 3430 {}
N -200 3400 260 3400 {}
C {iopin.sym} -200 3400 0 1 {name=p4 lab=WAIT}
T {M75, M76: threshold
near 0.4 V, trips
early as wait rises} 240 3530 0 0 0.18 0.18 {}
N 60 3180 60 3150 {}
N 60 3150 60 3130 {}
C {lab_pin.sym} 60 3130 0 1 {name=l139 lab=VDD}
N 60 3210 60 3400 {}
N 20 3180 0 3180 {}
N 0 3180 0 3100 {}
N 0 3100 420 3100 {}
N 420 3100 420 3400 {}
T {M77 keeper: long l,
any slice overrides it} -160 3100 0 0 0.18 0.18 {}
N -100 3300 -100 3270 {}
N -100 3270 -100 3250 {}
C {lab_pin.sym} -100 3250 0 1 {name=l140 lab=VDD}
N -100 3330 -100 3400 {}
N -140 3300 -180 3300 {}
C {lab_pin.sym} -180 3300 0 0 {name=l141 lab=pullb}
T {M78 pull-up: ratioed,
fights every decision,
so kept small} -420 3460 0 0 0.18 0.18 {}
N -280 4060 -280 4090 {}
N -280 4090 -280 4110 {}
C {lab_pin.sym} -280 4110 0 1 {name=l142 lab=VSS}
N -40 4060 -40 4090 {}
N -40 4090 -40 4110 {}
C {lab_pin.sym} -40 4110 0 1 {name=l143 lab=VSS}
N -280 3910 -280 3850 {}
N -280 3790 -280 3770 {}
C {lab_pin.sym} -280 3770 0 1 {name=l144 lab=VDD}
N -280 3940 -160 3940 {}
C {lab_pin.sym} -160 3940 0 1 {name=l145 lab=VDD}
N -280 3820 -280 3790 {}
N -280 4030 -40 4030 {}
N -280 4030 -280 3970 {}
N -320 4060 -340 4060 {}
N -340 4060 -340 3940 {}
N -340 3940 -320 3940 {}
N -440 4050 -440 4000 {}
N -440 4000 -340 4000 {}
C {lab_pin.sym} -440 4050 0 0 {name=l146 lab=RST}
C {lab_pin.sym} -80 4060 0 0 {name=l147 lab=CLKC}
C {lab_pin.sym} -320 3820 0 0 {name=l148 lab=CLKC}
C {lab_wire.sym} -280 3880 0 0 {name=l149 lab=pnor}
N -280 4000 40 4000 {}
C {lab_pin.sym} 40 4000 0 1 {name=l150 lab=pullb}
T {M79, M80 nor: minimum
M81, M82: series pair} -160 4160 0 0 0.18 0.18 {}
T {settling delay} 760 2900 0 0 0.4 0.4 {}
T {Both delay nodes reset straight from reqd, so a request that follows a release closely still gets the whole delay.} 760 2950 0 0 0.18 0.18 {}
N 720 3340 720 3310 {}
N 720 3460 720 3490 {}
N 720 3310 720 3290 {}
C {lab_pin.sym} 720 3290 0 1 {name=l151 lab=VDD}
N 720 3490 720 3510 {}
C {lab_pin.sym} 720 3510 0 1 {name=l152 lab=VSS}
N 680 3340 660 3340 {}
N 660 3340 660 3460 {}
N 660 3460 680 3460 {}
N 720 3370 720 3430 {}
N 320 3400 660 3400 {}
C {lab_wire.sym} 520 3400 0 0 {name=l153 lab=req}
N 1020 3340 1020 3310 {}
N 1020 3460 1020 3490 {}
N 1020 3310 1020 3290 {}
C {lab_pin.sym} 1020 3290 0 1 {name=l154 lab=VDD}
N 1020 3490 1020 3510 {}
C {lab_pin.sym} 1020 3510 0 1 {name=l155 lab=VSS}
N 980 3340 960 3340 {}
N 960 3340 960 3460 {}
N 960 3460 980 3460 {}
N 1020 3370 1020 3430 {}
N 720 3400 960 3400 {}
C {lab_wire.sym} 860 3400 0 0 {name=l156 lab=reqdb}
T {M83, M84: keep the
delay line off req} 640 3530 0 0 0.18 0.18 {}
T {M85, M86: drive two
long gates, about 40 fF} 940 3530 0 0 0.18 0.18 {}
N 1320 3340 1320 3310 {}
N 1320 3310 1320 3290 {}
C {lab_pin.sym} 1320 3290 0 1 {name=l157 lab=VDD}
N 1320 3460 1380 3460 {}
C {lab_pin.sym} 1380 3460 0 1 {name=l158 lab=VSS}
N 1320 3490 1320 3550 {}
C {lab_wire.sym} 1320 3520 0 0 {name=l300 lab=tail1}
N 1280 3580 1240 3580 {}
C {lab_pin.sym} 1240 3580 0 0 {name=l301 lab=VDD}
N 1320 3580 1380 3580 {}
C {lab_pin.sym} 1380 3580 0 1 {name=l302 lab=VSS}
N 1320 3610 1320 3640 {}
C {lab_pin.sym} 1320 3640 0 1 {name=l303 lab=VSS}
N 1320 3370 1320 3430 {}
N 1280 3340 1260 3340 {}
N 1260 3340 1260 3460 {}
N 1260 3460 1280 3460 {}
N 1020 3400 1260 3400 {}
C {lab_wire.sym} 1140 3400 0 0 {name=l159 lab=reqd}
N 1320 3400 1440 3400 {}
N 1440 3400 1440 3430 {}
N 1440 3490 1440 3510 {}
C {lab_pin.sym} 1440 3510 0 1 {name=l160 lab=VSS}
C {lab_wire.sym} 1380 3400 0 0 {name=l161 lab=delay1}
T {M87: fast reset} 1240 3150 0 0 0.18 0.18 {}
T {M88 switch: small, so
reqd barely couples
into delay1} 1100 3470 0 0 0.18 0.18 {}
T {M107 long l, gate on vdd:
current nearly flat over corners} 1240 3670 0 0 0.18 0.18 {}
T {C1 sets the slow fall,
about 10 fF} 1480 3500 0 0 0.18 0.18 {}
N 1780 3340 1780 3310 {}
N 1780 3460 1780 3490 {}
N 1780 3310 1780 3290 {}
C {lab_pin.sym} 1780 3290 0 1 {name=l162 lab=VDD}
N 1780 3490 1780 3510 {}
C {lab_pin.sym} 1780 3510 0 1 {name=l163 lab=VSS}
N 1740 3340 1720 3340 {}
N 1720 3340 1720 3460 {}
N 1720 3460 1740 3460 {}
N 1780 3370 1780 3430 {}
N 1440 3400 1720 3400 {}
C {lab_wire.sym} 1600 3400 0 0 {name=l164 lab=delay1}
T {M89, M90:
minimum} 1700 3530 0 0 0.18 0.18 {}
N 2120 3340 2120 3310 {}
N 2120 3310 2120 3290 {}
C {lab_pin.sym} 2120 3290 0 1 {name=l165 lab=VDD}
N 2360 3340 2360 3310 {}
N 2360 3310 2360 3290 {}
C {lab_pin.sym} 2360 3290 0 1 {name=l166 lab=VDD}
N 2120 3370 2360 3370 {}
N 2120 3460 2240 3460 {}
C {lab_pin.sym} 2240 3460 0 1 {name=l167 lab=VSS}
N 2120 3700 2120 3730 {}
N 2120 3730 2120 3750 {}
C {lab_pin.sym} 2120 3750 0 1 {name=l168 lab=VSS}
N 2120 3610 2120 3670 {}
C {lab_wire.sym} 2120 3640 0 0 {name=l304 lab=slow2}
N 2080 3700 2040 3700 {}
C {lab_pin.sym} 2040 3700 0 0 {name=l305 lab=VDD}
N 2120 3580 2240 3580 {}
C {lab_pin.sym} 2240 3580 0 1 {name=l306 lab=VSS}
N 2120 3490 2120 3550 {}
C {lab_wire.sym} 2120 3520 0 0 {name=l169 lab=tail2}
N 2120 3370 2120 3430 {}
N 2080 3340 2060 3340 {}
N 2060 3340 2060 3460 {}
N 2060 3460 2080 3460 {}
N 2060 3340 2060 3000 {}
N 2060 3000 1220 3000 {}
N 1220 3000 1220 3400 {}
N 1780 3400 1960 3400 {}
N 1960 3400 1960 3580 {}
N 1960 3580 2080 3580 {}
N 1960 3400 1960 3100 {}
N 1960 3100 2300 3100 {}
N 2300 3100 2300 3340 {}
N 2300 3340 2320 3340 {}
C {lab_wire.sym} 1880 3400 0 0 {name=l170 lab=ready1}
N 2120 3400 2600 3400 {}
N 2600 3400 2600 3430 {}
N 2600 3490 2600 3510 {}
C {lab_pin.sym} 2600 3510 0 1 {name=l171 lab=VSS}
C {lab_wire.sym} 2500 3400 0 0 {name=l172 lab=delay2}
T {M91: fast reset} 2040 3150 0 0 0.18 0.18 {}
T {M92: holds the
node until ready1} 2280 3150 0 0 0.18 0.18 {}
T {M93 switch: small, so
reqd barely couples
into delay2} 2160 3400 0 0 0.18 0.18 {}
T {M108 long l, gate on vdd:
current nearly flat over corners,
source on vss so no channel floats} 2260 3680 0 0 0.18 0.18 {}
T {M94 footer: starts the fall,
keeps ready1 lightly loaded} 2260 3560 0 0 0.18 0.18 {}
T {C2 sets the slow fall,
about 10 fF} 2640 3500 0 0 0.18 0.18 {}
N 2940 3340 2940 3310 {}
N 2940 3460 2940 3490 {}
N 2940 3310 2940 3290 {}
C {lab_pin.sym} 2940 3290 0 1 {name=l173 lab=VDD}
N 2940 3490 2940 3510 {}
C {lab_pin.sym} 2940 3510 0 1 {name=l174 lab=VSS}
N 2900 3340 2880 3340 {}
N 2880 3340 2880 3460 {}
N 2880 3460 2900 3460 {}
N 2940 3370 2940 3430 {}
N 2600 3400 2880 3400 {}
T {M95, M96:
minimum} 2860 3530 0 0 0.18 0.18 {}
T {comparator clock} 3200 2900 0 0 0.4 0.4 {}
N 3580 3340 3580 3310 {}
N 3580 3310 3580 3290 {}
C {lab_pin.sym} 3580 3290 0 1 {name=l175 lab=VDD}
N 3820 3340 3820 3310 {}
N 3820 3310 3820 3290 {}
C {lab_pin.sym} 3820 3290 0 1 {name=l176 lab=VDD}
N 3580 3490 3580 3550 {}
N 3580 3610 3580 3630 {}
C {lab_pin.sym} 3580 3630 0 1 {name=l177 lab=VSS}
N 3580 3460 3700 3460 {}
C {lab_pin.sym} 3700 3460 0 1 {name=l178 lab=VSS}
N 3580 3580 3580 3610 {}
N 3580 3370 3820 3370 {}
N 3580 3370 3580 3430 {}
N 3540 3340 3520 3340 {}
N 3520 3340 3520 3460 {}
N 3520 3460 3540 3460 {}
N 2940 3400 3100 3400 {}
N 3100 3400 3100 3580 {}
N 3100 3580 3540 3580 {}
N 3100 3400 3100 3200 {}
N 3100 3200 3780 3200 {}
N 3780 3200 3780 3340 {}
C {lab_wire.sym} 3040 3400 0 0 {name=l179 lab=ready2}
N 3520 3400 3480 3400 {}
C {lab_pin.sym} 3480 3400 0 0 {name=l180 lab=req}
C {lab_wire.sym} 3580 3520 0 0 {name=l181 lab=nc1}
T {M97, M98 nand: fast clkc rise
M99, M100: fast clkc fall} 3600 3660 0 0 0.18 0.18 {}
N 4220 3340 4220 3310 {}
N 4220 3460 4220 3490 {}
N 4220 3310 4220 3290 {}
C {lab_pin.sym} 4220 3290 0 1 {name=l182 lab=VDD}
N 4220 3490 4220 3510 {}
C {lab_pin.sym} 4220 3510 0 1 {name=l183 lab=VSS}
N 4180 3340 4160 3340 {}
N 4160 3340 4160 3460 {}
N 4160 3460 4180 3460 {}
N 4220 3370 4220 3430 {}
N 3580 3400 4160 3400 {}
C {lab_wire.sym} 4000 3400 0 0 {name=l184 lab=clkcn}
N 4220 3400 4460 3400 {}
C {opin.sym} 4460 3400 0 0 {name=p10 lab=CLKC}
T {M101, M102: comparator
clock, about 20 fF} 4140 3530 0 0 0.18 0.18 {}
T {done buffer} 4800 2900 0 0 0.4 0.4 {}
N 5060 3340 5060 3310 {}
N 5060 3460 5060 3490 {}
N 5060 3310 5060 3290 {}
C {lab_pin.sym} 5060 3290 0 1 {name=l185 lab=VDD}
N 5060 3490 5060 3510 {}
C {lab_pin.sym} 5060 3510 0 1 {name=l186 lab=VSS}
N 5020 3340 5000 3340 {}
N 5000 3340 5000 3460 {}
N 5000 3460 5020 3460 {}
N 5060 3370 5060 3430 {}
N 4880 3400 5000 3400 {}
C {ipin.sym} 4880 3400 0 0 {name=p5 lab=DONE0}
N 5360 3340 5360 3310 {}
N 5360 3460 5360 3490 {}
N 5360 3310 5360 3290 {}
C {lab_pin.sym} 5360 3290 0 1 {name=l187 lab=VDD}
N 5360 3490 5360 3510 {}
C {lab_pin.sym} 5360 3510 0 1 {name=l188 lab=VSS}
N 5320 3340 5300 3340 {}
N 5300 3340 5300 3460 {}
N 5300 3460 5320 3460 {}
N 5360 3370 5360 3430 {}
N 5060 3400 5300 3400 {}
C {lab_wire.sym} 5200 3400 0 0 {name=l189 lab=donen}
N 5360 3400 5600 3400 {}
C {opin.sym} 5600 3400 0 0 {name=p11 lab=DONE}
T {M103, M104: long channel,
so DONE rises about 0.2 ns
after D0 (set-up for a
receiver clocked by DONE)} 4980 3530 0 0 0.18 0.18 {}
T {M105, M106: one cell
input and wire} 5280 3660 0 0 0.18 0.18 {}
C {iopin.sym} -160 -300 0 0 {name=p12 lab=VDD}
N -200 -300 -160 -300 {}
C {lab_pin.sym} -200 -300 0 0 {name=l190 lab=VDD}
C {iopin.sym} -160 -260 0 0 {name=p13 lab=VSS}
N -200 -260 -160 -260 {}
C {lab_pin.sym} -200 -260 0 0 {name=l191 lab=VSS}
