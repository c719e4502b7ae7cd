v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=out_b}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vdig}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdig}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdig}
T {drives the wide pull-down gate in tens of ps} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=in_b}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {half of M1 for an even trip point} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M3 l=0.45u w=30u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=level_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {wide, because vdig barely clears the HV threshold at slow_cold} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M4 l=0.45u w=30u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=level}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=in_b}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {mirror image of M3} 1120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M5 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vcc}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=level}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l19 lab=level_b}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=vcc}
T {weak enough that a pull-down with only vdig on its gate still wins at slow_cold} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M6 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l21 lab=vcc}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=level_b}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 lab=level}
C {devices/lab_pin.sym} 20 240 0 1 {name=l24 lab=vcc}
T {mirror image of M5} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 240 0 0 {name=M7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 210 0 1 {name=l25 lab=vcc}
C {devices/lab_pin.sym} 340 240 0 0 {name=l26 lab=level_b}
C {devices/lab_pin.sym} 380 270 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 380 240 0 1 {name=l28 lab=vcc}
T {output inverter keeps the load off the latch, sized for about 0.1 pF} 400 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=M8 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 700 240 0 0 {name=l30 lab=level_b}
C {devices/lab_pin.sym} 740 270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 740 240 0 1 {name=l32 lab=vss}
T {strong pull-down lowers the trip point, so out falls early on the slow latch edge} 760 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 240 0 0 {name=M9 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l33 lab=vcc}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l34 lab=level}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l35 lab=out_b}
C {devices/lab_pin.sym} 1100 240 0 1 {name=l36 lab=vcc}
T {mirror image of M7} 1120 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=M10 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l37 lab=out_b}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l38 lab=level}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1460 240 0 1 {name=l40 lab=vss}
T {mirror image of M8} 1480 285 0 0 0.2 0.2 {}
