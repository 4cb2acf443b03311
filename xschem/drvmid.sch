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
T {one inverter on the references} -80 -150 0 0 0.4 0.4 {}
T {pmos source and well sit on vrefp, so a gate at vdd
holds it off and gate to drain never exceeds vdd} -80 -100 0 0 0.25 0.25 {}
T {vdd is not used, the port keeps
the cell interchangeable with drv} -460 340 0 0 0.25 0.25 {}
N -100 100 110 100 {}
C {lab_pin.sym} -100 100 0 0 {name=l1 lab=VREFP}
N 20 160 20 100 {}
N 20 190 110 190 {}
N 110 190 110 100 {}
N -100 420 20 420 {}
C {lab_pin.sym} -100 420 0 0 {name=l2 lab=VREFN}
N 20 360 20 420 {}
N -100 520 110 520 {}
C {lab_pin.sym} -100 520 0 0 {name=l3 lab=VSS}
N 20 330 110 330 {}
N 110 330 110 520 {}
N -100 260 -60 260 {}
C {lab_pin.sym} -100 260 0 0 {name=l4 lab=IN}
N -60 190 -60 260 {}
N -60 260 -60 330 {}
N -60 190 -20 190 {}
N -60 330 -20 330 {}
N 20 220 20 260 {}
N 20 260 20 300 {}
N 20 260 200 260 {}
C {lab_pin.sym} 200 260 0 1 {name=l5 lab=OUT}
T {as drv's input, the most that
slice 7's latch may see. sets the
settling: 32 units within 0.01 lsb
in 2.15 ns at ff_hot} 120 200 0 0 0.15 0.15 {}
T {half the pmos, since its
gate swings a full vdd
above vrefn} 120 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 190 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
