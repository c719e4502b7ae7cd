v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 150 0 1 {name=p1 lab=in_p}
C {devices/iopin.sym} -1000 270 0 1 {name=p2 lab=in_n}
C {devices/iopin.sym} 1100 -880 0 0 {name=p3 lab=vb}
C {devices/iopin.sym} 1200 -320 0 0 {name=p4 lab=out_p}
C {devices/iopin.sym} 1200 -220 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} 1600 200 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -1100 -1000 0 1 {name=p7 lab=en}
C {devices/iopin.sym} -1100 -700 0 1 {name=p8 lab=pdk}
T {pdk is not used: the keeper switches follow en, which falls sooner on power-down entry} -1080 -710 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1100 -400 0 0 {name=p9 lab=keep}
C {devices/iopin.sym} -1100 -1200 0 1 {name=p10 lab=vcc}
C {devices/iopin.sym} -1100 600 0 1 {name=p11 lab=vss}
T {Cascode pair} -900 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -240 150 0 0 {name=QINp model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} -160 150 0 1 {name=l4 lab=vss}
T {peak fT density at 1.75 mA per emitter} -195 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -200 -100 0 1 {name=QCASp model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l8 lab=vss}
T {same density as the input device, so the replica VBE matches} -300 -60 0 1 0.2 0.2 {}
C {devices/capa.sym} 500 -290 0 0 {name=Cwop m=1 value=4f}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l10 lab=vss}
T {wire estimate, 40 um of top metal to the interstage winding} 560 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} -340 60 0 0 {name=Cwmp m=1 value=2f}
C {devices/lab_pin.sym} -340 90 0 0 {name=l12 lab=vss}
T {wire estimate, short cascode strap} -490 110 0 0 0.2 0.2 {}
C {devices/capa.sym} -560 180 0 0 {name=Cwip m=1 value=3f}
C {devices/lab_pin.sym} -560 210 0 0 {name=l14 lab=vss}
T {wire estimate, 30 um from the input winding} -540 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -40 0 1 {name=CUBp model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 20 0 0 {name=l16 lab=vss}
N -100 -10 -100 20 {lab=vss}
T {AC ground of the cascode bases} -75 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 60 0 1 {name=MKp l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 60 0 1 {name=l18 lab=en_b}
C {devices/lab_pin.sym} -520 130 0 0 {name=l19 lab=keep}
N -520 90 -520 130 {lab=keep}
C {devices/lab_pin.sym} -580 60 0 0 {name=l20 lab=vss}
T {keeper switch, follows en, minimum size for little load on the middle node} -880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 150 0 1 {name=QINn model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 160 150 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=QCASn model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l28 lab=vss}
C {devices/capa.sym} 700 -190 0 0 {name=Cwon m=1 value=4f}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 340 60 0 0 {name=Cwmn m=1 value=2f}
C {devices/lab_pin.sym} 340 90 0 0 {name=l32 lab=vss}
C {devices/capa.sym} -700 300 0 0 {name=Cwin m=1 value=3f}
C {devices/lab_pin.sym} -700 330 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -40 0 0 {name=CUBn model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 20 0 1 {name=l36 lab=vss}
N 100 -10 100 20 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=MKn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 60 0 0 {name=l38 lab=en_b}
C {devices/lab_pin.sym} 520 130 0 1 {name=l39 lab=keep}
N 520 90 520 130 {lab=keep}
C {devices/lab_pin.sym} 580 60 0 1 {name=l40 lab=vss}
N -220 -130 -220 -320 {lab=out_p}
N -220 -320 500 -320 {lab=out_p}
N 500 -320 1200 -320 {lab=out_p}
N 220 -130 220 -220 {lab=out_n}
N 220 -220 700 -220 {lab=out_n}
N 700 -220 1200 -220 {lab=out_n}
N -220 -100 -280 -100 {lab=vss}
N 220 -100 280 -100 {lab=vss}
C {devices/lab_wire.sym} 0 -100 0 0 {name=l2 lab=ub}
N -180 -100 -100 -100 {lab=ub}
N -100 -100 0 -100 {lab=ub}
N 0 -100 100 -100 {lab=ub}
N 100 -100 180 -100 {lab=ub}
N -100 -100 -100 -70 {lab=ub}
N 100 -100 100 -70 {lab=ub}
C {devices/lab_wire.sym} -340 30 0 0 {name=l1 lab=mid_p}
N -220 -70 -220 30 {lab=mid_p}
N -220 30 -220 120 {lab=mid_p}
N -220 30 -340 30 {lab=mid_p}
N -340 30 -520 30 {lab=mid_p}
N -520 60 -580 60 {lab=vss}
C {devices/lab_wire.sym} 340 30 0 0 {name=l21 lab=mid_n}
N 220 -70 220 30 {lab=mid_n}
N 220 30 220 120 {lab=mid_n}
N 220 30 340 30 {lab=mid_n}
N 340 30 520 30 {lab=mid_n}
N 520 60 580 60 {lab=vss}
N -220 150 -160 150 {lab=vss}
N 220 150 160 150 {lab=vss}
N -1000 150 -560 150 {lab=in_p}
N -560 150 -260 150 {lab=in_p}
N -1000 270 -700 270 {lab=in_n}
N -700 270 300 270 {lab=in_n}
N 300 270 300 150 {lab=in_n}
N 300 150 260 150 {lab=in_n}
C {devices/lab_wire.sym} 0 320 0 0 {name=l3 lab=tail}
N -220 180 -220 230 {lab=tail}
N -220 230 0 230 {lab=tail}
N 0 230 220 230 {lab=tail}
N 220 230 220 180 {lab=tail}
N 0 230 0 320 {lab=tail}
N 0 320 0 350 {lab=tail}
N 0 320 -280 320 {lab=tail}
N -280 320 -280 350 {lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 380 0 0 {name=MKT l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 380 0 0 {name=l116 lab=en_b}
C {devices/lab_pin.sym} -280 450 0 0 {name=l117 lab=keep}
N -280 410 -280 450 {lab=keep}
C {devices/lab_pin.sym} -220 380 0 1 {name=l118 lab=vss}
T {keeper onto the tail, so the input pair has no bias in power-down} -380 400 0 1 0.2 0.2 {}
N -280 380 -220 380 {lab=vss}
T {Tail mirror} 800 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 380 0 1 {name=MT l=0.45u w=480u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 380 0 0 {name=l44 lab=vss}
T {tail limits the output current, so the drive into pa_core saturates at a set level} -40 500 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 380 0 0 {name=MTD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 380 0 1 {name=l48 lab=vss}
T {same finger width as MT, 960:1 gives 14 mA after the drain-voltage difference} 920 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MTF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 240 0 1 {name=l49 lab=vccu}
C {devices/lab_pin.sym} 780 300 0 1 {name=l52 lab=vss}
T {follower charges the large tail gate in a few ns, wide to keep the ibias pin low for the PTAT mirror} 380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 440 0 1 {name=RTG w=1e-06 l=1.908e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 440 0 0 {name=MTG l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 440 0 0 {name=l102 lab=en_b}
C {devices/lab_pin.sym} 460 440 0 1 {name=l104 lab=vss}
T {cuts the tail with en, so the tail is off before the divider bottom opens} 420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 230 0 0 {name=CIB model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l106 lab=vss}
T {dominant pole of the tail mirror loop, phase margin above 60 degrees} 980 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MTE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l56 lab=en_b}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l58 lab=vss}
T {holds the tail off until en} 1440 320 0 0 0.2 0.2 {}
N 0 380 -60 380 {lab=vss}
N 0 410 0 600 {lab=vss}
C {devices/lab_wire.sym} 200 380 0 0 {name=l42 lab=tg}
N 40 380 200 380 {lab=tg}
N 200 380 400 380 {lab=tg}
N 400 380 720 380 {lab=tg}
N 720 380 860 380 {lab=tg}
N 200 380 200 410 {lab=tg}
N 200 470 200 600 {lab=vss}
N 400 380 400 410 {lab=tg}
N 400 440 460 440 {lab=vss}
N 400 470 400 600 {lab=vss}
N 720 330 720 380 {lab=tg}
N 720 270 720 240 {lab=vccu}
N 720 300 780 300 {lab=vss}
N 1600 200 1420 200 {lab=ibias}
N 1420 200 1060 200 {lab=ibias}
N 1060 200 900 200 {lab=ibias}
N 900 200 660 200 {lab=ibias}
N 660 200 660 300 {lab=ibias}
N 660 300 680 300 {lab=ibias}
N 900 200 900 350 {lab=ibias}
N 900 380 960 380 {lab=vss}
N 900 410 900 600 {lab=vss}
N 1420 200 1420 230 {lab=ibias}
N 1420 260 1480 260 {lab=vss}
N -1100 600 0 600 {lab=vss}
N 0 600 200 600 {lab=vss}
N 200 600 400 600 {lab=vss}
N 400 600 900 600 {lab=vss}
T {Enable and header} -900 -1320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -1100 0 0 {name=MPI l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -740 -1100 0 1 {name=l96 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 -900 0 0 {name=MNI l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -800 -840 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} -740 -900 0 1 {name=l100 lab=vss}
T {header gate in a few hundred ps} -790 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -1100 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -540 -1100 0 1 {name=l110 lab=vcc}
T {en_d follows en one gate after en_b, so the divider bottom opens after the header} -800 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -900 0 0 {name=MND l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -840 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} -540 -900 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} -500 -1000 0 1 {name=l111 lab=en_d}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -1100 0 0 {name=MPU l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -340 -1100 0 0 {name=l90 lab=en_b}
C {devices/lab_pin.sym} -240 -1100 0 1 {name=l92 lab=vcc}
T {millivolt drop at the divider current} -180 -1110 0 0 0.2 0.2 {}
N -1100 -1200 -800 -1200 {lab=vcc}
N -800 -1200 -600 -1200 {lab=vcc}
N -600 -1200 -300 -1200 {lab=vcc}
N -800 -1200 -800 -1130 {lab=vcc}
N -800 -1100 -740 -1100 {lab=vcc}
N -1100 -1000 -840 -1000 {lab=en}
N -840 -1100 -840 -1000 {lab=en}
N -840 -1000 -840 -900 {lab=en}
N -800 -1070 -800 -1000 {lab=en_b}
N -800 -1000 -800 -930 {lab=en_b}
C {devices/lab_wire.sym} -700 -1000 0 0 {name=l94 lab=en_b}
N -800 -1000 -700 -1000 {lab=en_b}
N -700 -1000 -640 -1000 {lab=en_b}
N -800 -870 -800 -840 {lab=vss}
N -800 -900 -740 -900 {lab=vss}
N -600 -1200 -600 -1130 {lab=vcc}
N -600 -1100 -540 -1100 {lab=vcc}
N -640 -1100 -640 -1000 {lab=en_b}
N -640 -1000 -640 -900 {lab=en_b}
N -600 -1070 -600 -1000 {lab=en_d}
N -600 -1000 -600 -930 {lab=en_d}
N -600 -1000 -500 -1000 {lab=en_d}
N -600 -870 -600 -840 {lab=vss}
N -600 -900 -540 -900 {lab=vss}
N -300 -1200 -300 -1130 {lab=vcc}
N -300 -1100 -240 -1100 {lab=vcc}
C {devices/lab_wire.sym} 0 -1000 0 0 {name=l91 lab=vccu}
N -300 -1070 -300 -1000 {lab=vccu}
N -300 -1000 0 -1000 {lab=vccu}
N 0 -1000 300 -1000 {lab=vccu}
N 300 -1000 700 -1000 {lab=vccu}
T {Upper-base and centre-tap bias} 300 -1320 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 300 -940 0 1 {name=RU1 w=1e-06 l=3.79e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {below RU2, which lifts the middle node so the cascode stays under 1.6 V at the highest supply} 160 -965 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 -820 0 0 {name=QDU1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 360 -820 0 1 {name=l64 lab=vss}
T {replica VBE near the cascode current density} 240 -835 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 -700 0 0 {name=QDU2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 360 -700 0 1 {name=l68 lab=vss}
T {second VBE makes the tap vcc/2 + VBE} 240 -715 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 1 {name=RU2 w=1e-06 l=6.5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -820 0 0 {name=MKU l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -820 0 0 {name=l72 lab=en_b}
C {devices/lab_pin.sym} 520 -750 0 1 {name=l73 lab=keep}
N 520 -790 520 -750 {lab=keep}
C {devices/lab_pin.sym} 580 -820 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -460 0 0 {name=MUB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -460 0 0 {name=l86 lab=en_d}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 560 -460 0 1 {name=l88 lab=vss}
T {divider bottom, opens on en_d after the header and tail are off} 380 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -940 0 0 {name=RV1 w=1e-06 l=1.521e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 680 -820 0 0 {name=QVD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 760 -820 0 1 {name=l80 lab=vss}
T {replica VBE of the input pair} 780 -785 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -700 0 0 {name=RV2 w=1e-06 l=4.57e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets about 0.45 V across the tail} 740 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -850 0 0 {name=CVB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -820 0 0 {name=l84 lab=vss}
T {input centre tap AC ground; small, so the keeper cluster stays above vcc/2 when en falls} 940 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -460 0 0 {name=MKB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -460 0 0 {name=l120 lab=en_b}
C {devices/lab_pin.sym} 960 -460 0 1 {name=l122 lab=vss}
T {keeper onto the divider bottom, so no divider node floats in power-down} 1000 -470 0 0 0.2 0.2 {}
N 300 -1000 300 -970 {lab=vccu}
N 300 -910 300 -880 {lab=ub}
N 300 -880 300 -850 {lab=ub}
N 260 -820 260 -880 {lab=ub}
N 260 -880 300 -880 {lab=ub}
C {devices/lab_wire.sym} 420 -880 0 0 {name=l61 lab=ub}
N 300 -880 420 -880 {lab=ub}
N 420 -880 520 -880 {lab=ub}
N 520 -880 520 -850 {lab=ub}
N 300 -820 360 -820 {lab=vss}
N 520 -820 580 -820 {lab=vss}
C {devices/lab_wire.sym} 260 -760 0 0 {name=l63 lab=du}
N 300 -790 300 -760 {lab=du}
N 300 -760 300 -730 {lab=du}
N 260 -700 260 -760 {lab=du}
N 260 -760 300 -760 {lab=du}
N 300 -700 360 -700 {lab=vss}
C {devices/lab_wire.sym} 300 -650 0 0 {name=l67 lab=ux}
N 300 -670 300 -650 {lab=ux}
N 300 -650 300 -630 {lab=ux}
C {devices/lab_wire.sym} 600 -520 0 0 {name=l70 lab=ubot}
N 300 -570 300 -520 {lab=ubot}
N 300 -520 500 -520 {lab=ubot}
N 500 -520 600 -520 {lab=ubot}
N 600 -520 700 -520 {lab=ubot}
N 700 -520 900 -520 {lab=ubot}
N 500 -520 500 -490 {lab=ubot}
N 500 -460 560 -460 {lab=vss}
N 700 -1000 700 -970 {lab=vccu}
N 700 -910 700 -880 {lab=vb}
N 700 -880 700 -850 {lab=vb}
N 660 -820 660 -880 {lab=vb}
N 660 -880 700 -880 {lab=vb}
N 700 -880 920 -880 {lab=vb}
N 920 -880 1100 -880 {lab=vb}
N 700 -820 760 -820 {lab=vss}
C {devices/lab_wire.sym} 700 -760 0 0 {name=l79 lab=vx}
N 700 -790 700 -760 {lab=vx}
N 700 -760 700 -730 {lab=vx}
N 700 -670 700 -520 {lab=ubot}
N 900 -520 900 -490 {lab=ubot}
N 900 -460 960 -460 {lab=vss}
N 900 -430 900 -400 {lab=keep}
N 900 -400 1100 -400 {lab=keep}
