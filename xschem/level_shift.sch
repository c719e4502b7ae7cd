v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -960 40 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 560 -140 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 1140 -140 0 0 {name=p3 lab=out_b}
C {devices/iopin.sym} -960 -300 0 1 {name=p4 lab=vdig}
C {devices/iopin.sym} -960 -420 0 1 {name=p5 lab=vcc}
C {devices/iopin.sym} -960 200 0 1 {name=p6 lab=vss}
T {Input inverter} -900 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -220 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -720 -220 0 1 {name=l1 lab=vdig}
T {drives the wide pull-down gate in tens of ps} -650 -228 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -80 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -720 -80 0 1 {name=l2 lab=vss}
T {half of M1 for an even trip point} -650 -88 0 0 0.2 0.2 {}
N -960 -300 -780 -300 {lab=vdig}
N -780 -300 -780 -250 {lab=vdig}
N -780 -220 -720 -220 {lab=vdig}
N -820 -220 -820 -80 {lab=in}
N -820 -80 -820 40 {lab=in}
N -960 40 -820 40 {lab=in}
N -820 40 -300 40 {lab=in}
N -300 40 -300 -40 {lab=in}
N -300 -40 -260 -40 {lab=in}
N -780 -190 -780 -150 {lab=in_b}
N -780 -150 -780 -110 {lab=in_b}
C {devices/lab_wire.sym} -560 -150 0 0 {name=l3 lab=in_b}
N -780 -150 -560 -150 {lab=in_b}
N -560 -150 -420 -150 {lab=in_b}
N -420 -150 -420 -90 {lab=in_b}
N -420 -90 140 -90 {lab=in_b}
N 140 -90 140 -40 {lab=in_b}
N 140 -40 180 -40 {lab=in_b}
N -780 -80 -720 -80 {lab=vss}
N -780 -50 -780 200 {lab=vss}
T {Latch} -40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -240 0 1 {name=M5 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -240 0 0 {name=l4 lab=vcc}
T {weak enough that a pull-down with only vdig on its gate still wins at slow_cold} -640 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=M6 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l5 lab=vcc}
T {mirror image of M5} 240 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -40 0 0 {name=M3 l=0.45u w=30u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -160 -40 0 1 {name=l6 lab=vss}
T {wide, because vdig barely clears the HV threshold at slow_cold} -200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -40 0 0 {name=M4 l=0.45u w=30u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l7 lab=vss}
T {mirror image of M3} 240 20 0 0 0.2 0.2 {}
N -220 -420 -220 -270 {lab=vcc}
N -220 -240 -280 -240 {lab=vcc}
N -220 -210 -220 -160 {lab=level_b}
N -220 -160 -220 -120 {lab=level_b}
N -220 -120 -220 -70 {lab=level_b}
N -220 -40 -160 -40 {lab=vss}
N -220 -10 -220 200 {lab=vss}
N 220 -420 220 -270 {lab=vcc}
N 220 -240 280 -240 {lab=vcc}
N 220 -210 220 -160 {lab=level}
N 220 -160 220 -70 {lab=level}
N 220 -40 280 -40 {lab=vss}
N 220 -10 220 200 {lab=vss}
N -180 -240 -140 -240 {lab=level}
N -140 -240 140 -160 {lab=level}
N 140 -160 220 -160 {lab=level}
N 180 -240 140 -240 {lab=level_b}
N 140 -240 -140 -160 {lab=level_b}
N -140 -160 -220 -160 {lab=level_b}
C {devices/lab_wire.sym} -100 -120 0 0 {name=l8 lab=level_b}
N -220 -120 -100 -120 {lab=level_b}
N -100 -120 420 -120 {lab=level_b}
C {devices/lab_wire.sym} 300 -160 0 0 {name=l9 lab=level}
N 220 -160 300 -160 {lab=level}
N 300 -160 340 -160 {lab=level}
N 340 -160 340 -320 {lab=level}
N 340 -320 940 -320 {lab=level}
N 940 -320 940 -120 {lab=level}
N 940 -120 980 -120 {lab=level}
T {Output inverters} 560 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -240 0 0 {name=M7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l10 lab=vcc}
T {output inverter keeps the load off the latch, sized for about 0.1 pF} 560 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -40 0 0 {name=M8 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l11 lab=vss}
T {strong pull-down lowers the trip point, so out falls early on the slow latch edge} 480 20 0 0 0.2 0.2 {}
N 460 -420 460 -270 {lab=vcc}
N 460 -240 520 -240 {lab=vcc}
N 420 -240 420 -120 {lab=level_b}
N 420 -120 420 -40 {lab=level_b}
N 460 -210 460 -140 {lab=out}
N 460 -140 460 -70 {lab=out}
N 460 -140 560 -140 {lab=out}
N 460 -40 520 -40 {lab=vss}
N 460 -10 460 200 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=M9 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l12 lab=vcc}
T {mirror image of M7} 1040 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -40 0 0 {name=M10 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -40 0 1 {name=l13 lab=vss}
T {mirror image of M8} 1040 20 0 0 0.2 0.2 {}
N 1020 -420 1020 -270 {lab=vcc}
N 1020 -240 1080 -240 {lab=vcc}
N 980 -240 980 -120 {lab=level}
N 980 -120 980 -40 {lab=level}
N 1020 -210 1020 -140 {lab=out_b}
N 1020 -140 1020 -70 {lab=out_b}
N 1020 -140 1140 -140 {lab=out_b}
N 1020 -40 1080 -40 {lab=vss}
N 1020 -10 1020 200 {lab=vss}
N -960 -420 -220 -420 {lab=vcc}
N -220 -420 220 -420 {lab=vcc}
N 220 -420 460 -420 {lab=vcc}
N 460 -420 1020 -420 {lab=vcc}
N -960 200 -780 200 {lab=vss}
N -780 200 -220 200 {lab=vss}
N -220 200 220 200 {lab=vss}
N 220 200 460 200 {lab=vss}
N 460 200 1020 200 {lab=vss}
