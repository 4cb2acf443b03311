v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 3 1 {name=M1 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 920 500 1010 {}
C {lab_pin.sym} 500 1010 0 1 {name=l1 lab=VSS}
T {switch: minimum l, as a longer l lowers vth
and leaks more; w for 100 ohm at tt} 560 950 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {boost: 256 fF, about ten
times the switch gate} 40 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -60 0 1 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -60 0 -30 {}
N 0 -30 0 170 {}
N 0 -90 0 -110 {}
C {lab_pin.sym} 0 -110 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 40 -60 0 1 {name=l3 lab=gate}
T {recharge: on while the gate is low,
well on top so no junction opens} -330 0 0 0 0.18 0.18 {}
C {lab_wire.sym} 0 60 0 0 {name=l4 lab=top}
N 0 230 0 330 {}
C {lab_wire.sym} 0 300 0 0 {name=l5 lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 400 0 0 {name=M3 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 330 0 370 {}
N 0 400 0 430 {}
N 0 430 0 450 {}
C {lab_pin.sym} 0 450 0 1 {name=l6 lab=VSS}
T {anchor: 24u holds the
bottom plate within 7 mV
of vss while the gate
charges} -40 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 400 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 330 200 330 {}
N 200 330 200 370 {}
N 200 400 200 430 {}
N 200 430 200 450 {}
C {lab_pin.sym} 200 450 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 160 400 0 0 {name=l8 lab=PD}
T {power-down:
bottom to vss} 160 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 2 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 330 340 330 {}
N 340 330 340 770 {}
N 380 800 500 800 {}
N 340 800 200 800 {}
C {lab_pin.sym} 200 800 0 0 {name=l9 lab=VSS}
T {vin to bottom plate: 1u holds the plate
at vin when the falling anchor kicks it
through M3, still narrow enough that the
gate rises slower than vout follows a
full-scale step} -20 840 0 0 0.18 0.18 {}
N -600 920 470 920 {}
N 340 830 340 920 {}
C {ipin.sym} -600 920 0 0 {name=p1 lab=VIN}
N 530 920 900 920 {}
C {opin.sym} 900 920 0 0 {name=p2 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 1 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 100 500 70 {}
N 0 60 500 60 {}
N 500 60 500 70 {}
N 500 130 500 880 {}
C {lab_wire.sym} 500 300 0 0 {name=l10 lab=gate}
T {gate pull-up from
the boost capacitor} 540 130 0 0 0.18 0.18 {}
N 540 100 760 100 {}
C {lab_wire.sym} 640 100 0 0 {name=l11 lab=control}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -60 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 -30 760 100 {}
N 760 -90 760 -110 {}
C {lab_pin.sym} 760 -110 0 1 {name=l12 lab=VDD}
N 760 -60 880 -60 {}
C {lab_pin.sym} 880 -60 0 1 {name=l13 lab=top}
C {lab_pin.sym} 720 -60 0 0 {name=l14 lab=SAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -60 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 -30 1080 0 {}
N 1080 0 760 0 {}
N 1080 -90 1080 -110 {}
C {lab_pin.sym} 1080 -110 0 1 {name=l15 lab=VDD}
N 1080 -60 1200 -60 {}
C {lab_pin.sym} 1200 -60 0 1 {name=l16 lab=top}
C {lab_pin.sym} 1040 -60 0 0 {name=l17 lab=pdb}
T {turns M5 off at the end of sampling:
twice M7 so it wins, no wider, as
its overlap lifts control above vdd} 620 -220 0 0 0.18 0.18 {}
T {keeps M5 off in power-down
even with samp high, 1u so
the samp edge through M10
lifts control less} 1000 -200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 100 760 190 {}
N 720 220 500 220 {}
N 760 220 880 220 {}
C {lab_pin.sym} 880 220 0 1 {name=l18 lab=VSS}
N 760 250 760 440 {}
T {holds control at the
bottom plate while
tracking, for vin
near vdd} 780 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 220 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 150 1080 150 {}
N 1080 150 1080 190 {}
C {lab_pin.sym} 1040 220 0 0 {name=l19 lab=SAMP}
N 1080 220 1200 220 {}
C {lab_pin.sym} 1200 220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 360 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 250 1080 330 {}
C {lab_wire.sym} 1080 290 0 0 {name=l21 lab=link}
C {lab_pin.sym} 1040 360 0 0 {name=l22 lab=pdb}
N 1080 360 1200 360 {}
C {lab_pin.sym} 1200 360 0 1 {name=l23 lab=VSS}
T {start: pulls control to
the anchored bottom plate,
minimum, so M5 turns on
gently and its charging
current barely moves
the bottom plate} 1110 140 0 0 0.18 0.18 {}
T {blocks the start
in power-down} 1110 400 0 0 0.18 0.18 {}
N 1080 390 1080 440 {}
N 1080 440 340 440 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 560 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 530 880 500 {}
N 880 500 500 500 {}
C {lab_pin.sym} 840 560 0 0 {name=l24 lab=VDD}
N 880 560 1000 560 {}
C {lab_pin.sym} 1000 560 0 1 {name=l25 lab=VSS}
T {discharge cascode: wide, so its
vds stays below 1.65 V at ss_cold} 920 470 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 680 0 1 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 590 880 650 {}
C {lab_wire.sym} 880 620 0 0 {name=l26 lab=discharge}
N 880 680 880 710 {}
N 880 710 880 730 {}
C {lab_pin.sym} 880 730 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 620 620 620 {}
N 620 620 620 650 {}
N 620 680 620 710 {}
N 620 710 620 730 {}
C {lab_pin.sym} 620 730 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 580 680 0 0 {name=l29 lab=PD}
T {discharge in
power-down} 540 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 620 0 1 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 740 0 1 {name=M19 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 620 1220 590 {}
N 1220 740 1220 770 {}
N 1220 590 1220 570 {}
C {lab_pin.sym} 1220 570 0 1 {name=l30 lab=VDD}
N 1220 770 1220 790 {}
C {lab_pin.sym} 1220 790 0 1 {name=l31 lab=VSS}
N 1260 620 1280 620 {}
N 1280 620 1280 740 {}
N 1280 740 1260 740 {}
N 1220 650 1220 710 {}
N 920 680 1220 680 {}
C {lab_wire.sym} 1060 680 0 0 {name=l32 lab=hold}
N 1280 680 1320 680 {}
C {lab_pin.sym} 1320 680 0 1 {name=l33 lab=SAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 340 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 340 -300 310 {}
N -300 310 -300 290 {}
C {lab_pin.sym} -300 290 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -340 340 0 0 {name=l35 lab=SAMP}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 460 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 370 -300 430 {}
N -300 400 -40 400 {}
C {lab_wire.sym} -200 400 0 0 {name=l36 lab=anchor}
C {lab_pin.sym} -340 460 0 0 {name=l37 lab=discharge}
N -300 460 -180 460 {}
C {lab_pin.sym} -180 460 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 580 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 490 -300 550 {}
C {lab_wire.sym} -300 520 0 0 {name=l39 lab=sense}
N -300 580 -300 610 {}
N -300 610 -300 630 {}
C {lab_pin.sym} -300 630 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -340 580 0 0 {name=l41 lab=SAMP}
T {anchor pull-up in hold: minimum,
as its overlap lifts the anchor
above vdd at the samp rise} -560 300 0 0 0.18 0.18 {}
T {releases the anchor once the
gate is up: discharge is the
gate clipped below vdd,
l=0.5u for low vth} -580 430 0 0 0.18 0.18 {}
T {anchor release only
while sampling: minimum,
so the anchor falls slowly
and M6 keeps the bottom
plate at vin} -560 610 0 0 0.18 0.18 {}
T {discharge: gate to vss
at the end of sampling,
1u as its turn-off at the
samp rise pulls the gate
below vss} 920 750 0 0 0.18 0.18 {}
T {hold inverter:
drives M13 only} 1300 560 0 0 0.18 0.18 {}
T {hold inverter: minimum width
and l=0.4u, a slow fall keeps
discharge and the gate from
kicking below vss} 1300 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 80 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 80 1580 50 {}
N 1580 200 1580 230 {}
N 1580 50 1580 30 {}
C {lab_pin.sym} 1580 30 0 1 {name=l42 lab=VDD}
N 1580 230 1580 250 {}
C {lab_pin.sym} 1580 250 0 1 {name=l43 lab=VSS}
N 1540 80 1520 80 {}
N 1520 80 1520 200 {}
N 1520 200 1540 200 {}
N 1580 110 1580 170 {}
N 1520 140 1480 140 {}
C {lab_pin.sym} 1480 140 0 0 {name=l44 lab=PD}
N 1580 140 1640 140 {}
C {lab_pin.sym} 1640 140 0 1 {name=l45 lab=pdb}
T {power-down inverter: 2u
holds pdb at vdd when the
samp fall lifts control
and link under M11 and M9} 1300 0 0 0 0.18 0.18 {}
T {power-down inverter:
minimum size} 1300 250 0 0 0.18 0.18 {}
T {SAMPB is not used. Every phase is made from SAMP,
so skew between the two cannot overstress the cell.} -600 -380 0 0 0.2 0.2 {}
C {ipin.sym} -600 -300 0 0 {name=p3 lab=SAMP}
N -600 -300 -560 -300 {}
C {lab_pin.sym} -560 -300 0 1 {name=l46 lab=SAMP}
C {ipin.sym} -600 -260 0 0 {name=p4 lab=SAMPB}
N -600 -260 -560 -260 {}
C {lab_pin.sym} -560 -260 0 1 {name=l47 lab=SAMPB}
C {ipin.sym} -600 -220 0 0 {name=p5 lab=PD}
N -600 -220 -560 -220 {}
C {lab_pin.sym} -560 -220 0 1 {name=l48 lab=PD}
C {iopin.sym} -560 -180 0 0 {name=p6 lab=VDD}
N -600 -180 -560 -180 {}
C {lab_pin.sym} -600 -180 0 0 {name=l49 lab=VDD}
C {iopin.sym} -560 -140 0 0 {name=p7 lab=VSS}
N -600 -140 -560 -140 {}
C {lab_pin.sym} -600 -140 0 0 {name=l50 lab=VSS}
