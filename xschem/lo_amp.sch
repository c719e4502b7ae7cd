v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 100 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 1300 -215 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 700 300 1 0 {name=p9 lab=emit}
C {devices/iopin.sym} -1700 -200 0 1 {name=p3 lab=ibias}
C {devices/iopin.sym} -2300 -340 0 1 {name=p4 lab=en}
C {devices/iopin.sym} 1300 300 0 0 {name=p5 lab=pdk}
T {pdk is not used: the keeper switch follows en, which falls sooner on power-down entry} 1280 330 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1300 120 0 0 {name=p6 lab=keep}
C {devices/iopin.sym} -2300 -700 0 1 {name=p7 lab=vcc}
C {devices/iopin.sym} -2300 500 0 1 {name=p8 lab=vss}
T {Signal path} 560 -820 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 100 3 0 {name=C1 model=cap_cmim w=1.2e-05 l=1.2e-05 m=1 spiceprefix=X}
T {input DC block, small series reactance at 84 GHz} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=5}
C {devices/lab_pin.sym} 760 100 0 1 {name=l6 lab=vss}
T {common emitter near peak fT density} 800 80 0 0 0.2 0.2 {}
T {emitter winding of xfmr_lofb, outside the block, sets the real input part} 720 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 -150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {devices/lab_pin.sym} 760 -150 0 1 {name=l16 lab=vss}
T {cascode, same density as Q1} 800 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -280 2 1 {name=R5 w=2e-06 l=0.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {collector loss, so 0 dBm drive limits on current before the cascode saturates} 720 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 40 0 1 {name=R2 w=1e-06 l=3.598e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {isolates the RF base from the replica} 420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 220 0 0 {name=M11 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 220 0 0 {name=l78 lab=en_b}
C {devices/lab_pin.sym} 560 220 0 1 {name=l80 lab=vss}
T {Clamps the RF base to ground while disabled, so a running LO cannot turn Q1 on; 30 ohm holds the base under 0.2 V.} 440 270 0 1 0.2 0.2 {}
C {devices/capa.sym} -100 130 0 0 {name=Cwi m=1 value=6f}
C {devices/lab_pin.sym} -100 160 0 0 {name=l98 lab=vss}
T {wire estimate, 60 um from the LO pad} -80 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 250 0 0 {name=Cwe m=1 value=3f}
C {devices/lab_pin.sym} 800 280 0 1 {name=l100 lab=vss}
T {wire estimate, 30 um to the emitter winding} 860 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 860 10 0 0 {name=Cwm m=1 value=2f}
C {devices/lab_pin.sym} 860 40 0 0 {name=l102 lab=vss}
T {wire estimate, short cascode strap} 720 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -185 0 0 {name=Cwo m=1 value=5f}
C {devices/lab_pin.sym} 1100 -155 0 0 {name=l104 lab=vss}
T {wire estimate, 50 um of top metal to both windings} 1120 -140 0 0 0.2 0.2 {}
N -200 100 -100 100 {lab=in}
N -100 100 70 100 {lab=in}
N 130 100 400 100 {lab=base}
N 400 100 500 100 {lab=base}
C {devices/lab_wire.sym} 580 100 0 0 {name=l4 lab=base}
N 500 100 580 100 {lab=base}
N 580 100 660 100 {lab=base}
N 400 70 400 100 {lab=base}
N 500 100 500 190 {lab=base}
N 500 220 560 220 {lab=vss}
N 500 250 500 500 {lab=vss}
N 700 130 700 220 {lab=emit}
N 700 220 700 300 {lab=emit}
N 700 220 800 220 {lab=emit}
N 700 100 760 100 {lab=vss}
C {devices/lab_wire.sym} 860 -20 0 0 {name=l3 lab=mid}
N 700 -120 700 -20 {lab=mid}
N 700 -20 700 70 {lab=mid}
N 700 -20 860 -20 {lab=mid}
N 860 -20 1000 -20 {lab=mid}
N 700 -150 760 -150 {lab=vss}
N 700 -700 700 -310 {lab=vcc}
N 700 -250 700 -215 {lab=out}
N 700 -215 700 -180 {lab=out}
N 700 -215 1100 -215 {lab=out}
N 1100 -215 1300 -215 {lab=out}
T {Keeper} 1060 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 10 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 10 0 0 {name=l66 lab=en_b}
C {devices/lab_pin.sym} 1060 10 0 1 {name=l68 lab=vss}
T {keeper tap onto the middle node while disabled} 1100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 150 0 0 {name=CK model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l70 lab=vss}
T {The tap takes the middle node's charge when en falls; 2 pF keeps the step within 10 mV, and the keeper must stay on while awake for this to work.} 1120 210 0 0 0.2 0.2 {}
N 1000 10 1060 10 {lab=vss}
N 1000 40 1000 120 {lab=keep}
N 1000 120 1100 120 {lab=keep}
N 1100 120 1300 120 {lab=keep}
T {Cascode base} -200 -820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -560 0 0 {name=M7 l=0.45u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l52 lab=en_b}
C {devices/lab_pin.sym} 60 -560 0 1 {name=l54 lab=vcc}
T {divider top, opens with en, wide so its drop barely moves with temperature} -110 -590 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=R3 w=1e-06 l=9.4e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {stiff divider, its current swamps the cascode base current} -30 -455 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R4 w=1e-06 l=2.5e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {ratio puts the middle node halfway across the stack at 3.15 V} -30 -335 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l61 lab=vss}
T {one replica VBE, so the middle node drifts least over temperature; disabled, it lets the cascode base settle near 0.4 V} -300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -350 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l64 lab=vss}
T {cascode base AC ground, small so the base moves with en within a few ns} 220 -470 0 0 0.2 0.2 {}
N 0 -700 0 -590 {lab=vcc}
N 0 -560 60 -560 {lab=vcc}
C {devices/lab_wire.sym} 0 -500 0 0 {name=l51 lab=div_top}
N 0 -530 0 -500 {lab=div_top}
N 0 -500 0 -470 {lab=div_top}
C {devices/lab_wire.sym} 100 -380 0 0 {name=l57 lab=casc}
N 0 -410 0 -380 {lab=casc}
N 0 -380 0 -350 {lab=casc}
N 0 -380 100 -380 {lab=casc}
N 100 -380 300 -380 {lab=casc}
N 300 -380 620 -380 {lab=casc}
N 620 -380 620 -150 {lab=casc}
N 620 -150 660 -150 {lab=casc}
C {devices/lab_wire.sym} -40 -250 0 0 {name=l59 lab=vbe_top}
N 0 -290 0 -250 {lab=vbe_top}
N 0 -250 0 -230 {lab=vbe_top}
N -40 -250 0 -250 {lab=vbe_top}
N -40 -250 -40 -200 {lab=vbe_top}
N 0 -200 60 -200 {lab=vss}
N 0 -170 0 -140 {lab=vss}
T {Base bias} -1300 -820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1580 -80 0 0 {name=M3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1600 -80 0 0 {name=l28 lab=en_b}
C {devices/lab_pin.sym} -1500 -80 0 1 {name=l30 lab=vss}
T {parks the PTAT input when en is low} -1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1320 -80 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1240 -80 0 1 {name=l22 lab=vss}
T {PTAT input diode} -1280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -80 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -920 -80 0 1 {name=l26 lab=vss}
T {first mirror step} -960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -460 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1220 -460 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} -1120 -460 0 1 {name=l42 lab=vcc}
T {turns the mirror off within a nanosecond of en falling} -1240 -420 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -460 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -920 -460 0 1 {name=l34 lab=vcc}
T {second mirror step, diode} -960 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -460 0 0 {name=M5 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -560 -460 0 1 {name=l38 lab=vcc}
T {feeds the replica at Q1 density} -600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -760 -230 0 0 {name=R1 w=1e-06 l=1.908e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {base drop matches the Q1 feed} -780 -245 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -640 -80 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -560 -80 0 1 {name=l46 lab=vss}
T {replica of Q1, one emitter} -650 -30 0 1 0.2 0.2 {}
C {devices/capa.sym} -500 -170 0 0 {name=Cwr m=1 value=5f}
T {wire estimate, 80 um bias line from the replica to the base feed} -480 -250 0 0 0.2 0.2 {}
N -1700 -200 -1560 -200 {lab=ibias}
N -1560 -200 -1300 -200 {lab=ibias}
N -1560 -200 -1560 -110 {lab=ibias}
N -1300 -200 -1300 -150 {lab=ibias}
N -1300 -150 -1300 -110 {lab=ibias}
N -1340 -150 -1300 -150 {lab=ibias}
N -1340 -150 -1340 -80 {lab=ibias}
N -1300 -150 -1060 -150 {lab=ibias}
N -1060 -150 -1060 -80 {lab=ibias}
N -1060 -80 -1020 -80 {lab=ibias}
N -1560 -80 -1500 -80 {lab=vss}
N -1300 -80 -1240 -80 {lab=vss}
N -980 -80 -920 -80 {lab=vss}
N -1560 -50 -1560 500 {lab=vss}
N -1300 -50 -1300 500 {lab=vss}
N -980 -50 -980 500 {lab=vss}
N -1180 -700 -1180 -490 {lab=vcc}
N -980 -700 -980 -490 {lab=vcc}
N -620 -700 -620 -490 {lab=vcc}
N -1180 -460 -1120 -460 {lab=vcc}
N -980 -460 -920 -460 {lab=vcc}
N -620 -460 -560 -460 {lab=vcc}
N -1180 -430 -1180 -380 {lab=pgate}
N -1180 -380 -1020 -380 {lab=pgate}
N -1020 -460 -1020 -380 {lab=pgate}
N -1020 -380 -980 -380 {lab=pgate}
N -980 -430 -980 -380 {lab=pgate}
N -980 -380 -980 -110 {lab=pgate}
C {devices/lab_wire.sym} -860 -380 0 0 {name=l31 lab=pgate}
N -980 -380 -860 -380 {lab=pgate}
N -860 -380 -700 -380 {lab=pgate}
N -700 -380 -700 -460 {lab=pgate}
N -700 -460 -660 -460 {lab=pgate}
N -620 -430 -620 -300 {lab=rep}
N -620 -300 -620 -200 {lab=rep}
N -620 -200 -620 -110 {lab=rep}
N -620 -300 -760 -300 {lab=rep}
N -760 -300 -760 -260 {lab=rep}
C {devices/lab_wire.sym} -760 -80 0 0 {name=l44 lab=rep_base}
N -760 -200 -760 -80 {lab=rep_base}
N -760 -80 -660 -80 {lab=rep_base}
N -620 -80 -560 -80 {lab=vss}
N -620 -50 -620 500 {lab=vss}
C {devices/lab_wire.sym} -500 -200 0 0 {name=l35 lab=rep}
N -620 -200 -500 -200 {lab=rep}
N -500 -200 -380 -200 {lab=rep}
N -380 -200 -380 -20 {lab=rep}
N -380 -20 400 -20 {lab=rep}
N 400 -20 400 10 {lab=rep}
N -500 -140 -500 500 {lab=vss}
T {Enable} -2200 -820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2120 -460 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -2040 -460 0 1 {name=l84 lab=vcc}
T {turns the divider top off within a few hundred ps of en} -1990 -472 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2120 -220 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -2040 -220 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} -2000 -340 0 1 {name=l81 lab=en_b}
N -2100 -700 -2100 -490 {lab=vcc}
N -2100 -460 -2040 -460 {lab=vcc}
N -2140 -460 -2140 -340 {lab=en}
N -2140 -340 -2140 -220 {lab=en}
N -2300 -340 -2140 -340 {lab=en}
N -2100 -430 -2100 -340 {lab=en_b}
N -2100 -340 -2100 -250 {lab=en_b}
N -2100 -340 -2000 -340 {lab=en_b}
N -2100 -220 -2040 -220 {lab=vss}
N -2100 -190 -2100 500 {lab=vss}
N -2300 -700 -2100 -700 {lab=vcc}
N -2100 -700 -1180 -700 {lab=vcc}
N -1180 -700 -980 -700 {lab=vcc}
N -980 -700 -620 -700 {lab=vcc}
N -620 -700 0 -700 {lab=vcc}
N 0 -700 700 -700 {lab=vcc}
N -2300 500 -2100 500 {lab=vss}
N -2100 500 -1560 500 {lab=vss}
N -1560 500 -1300 500 {lab=vss}
N -1300 500 -980 500 {lab=vss}
N -980 500 -620 500 {lab=vss}
N -620 500 -500 500 {lab=vss}
N -500 500 500 500 {lab=vss}
