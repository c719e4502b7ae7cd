v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1600 -240 0 1 {name=p1 lab=in_p}
C {devices/iopin.sym} -1600 -100 0 1 {name=p2 lab=in_n}
C {devices/iopin.sym} 1300 -480 0 0 {name=p3 lab=out_p}
C {devices/iopin.sym} 1300 -440 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -1600 60 0 1 {name=p5 lab=ibias}
C {devices/iopin.sym} -1600 340 0 1 {name=p6 lab=en}
C {devices/iopin.sym} -1600 -600 0 1 {name=p7 lab=pdk}
C {devices/iopin.sym} -1600 -680 0 1 {name=p8 lab=vcc}
C {devices/iopin.sym} -1600 480 0 1 {name=p9 lab=vss}
T {Termination} -1520 -800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 -600 0 0 {name=M3 l=0.45u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
T {centre tie, carries the 8 mA of a held symbol} -1340 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -800 -580 0 0 {name=R5 w=0.5e-6 l=62e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Holds the centre at vcc in power-down,
when M1 to M3 are all off and the node
is otherwise left to junction leakage} -630 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 -490 0 0 {name=C1 model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -460 0 0 {name=l17 lab=vss}
T {centre node AC ground} -590 -505 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -1060 -520 0 1 {name=l7 lab=term_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -440 0 1 {name=M1 l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1120 -440 0 0 {name=l8 lab=vcc}
T {series switch stops the differential
current in power-down, on the quiet side of R1} -1540 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -440 0 0 {name=M2 l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -440 0 1 {name=l12 lab=vcc}
T {as M1} -780 -455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1000 -400 0 1 {name=l6 lab=pdk}
C {devices/lab_wire.sym} -1120 -380 0 0 {name=l5 lab=term_p}
C {devices/lab_wire.sym} -880 -380 0 1 {name=l9 lab=term_n}
C {sg13g2_pr/rppd.sym} -1120 -320 2 0 {name=R1 w=1e-05 l=9.236e-07 model=rppd body=vss spiceprefix=X b=0 m=1}
T {termination half, the switch
adds the rest of 50 ohm} -1500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -880 -320 2 1 {name=R2 w=1e-05 l=9.236e-07 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R1} -690 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} -1400 -210 0 0 {name=Cwip m=1 value=6f}
C {devices/lab_pin.sym} -1400 -180 0 0 {name=l50 lab=vss}
T {wire estimate, 60 um from the pin} -1330 -225 0 0 0.2 0.2 {}
C {devices/capa.sym} -1400 -70 0 0 {name=Cwin m=1 value=6f}
C {devices/lab_pin.sym} -1400 -40 0 0 {name=l52 lab=vss}
T {as Cwip} -1330 -85 0 0 0.2 0.2 {}
T {Input pair and loads} 100 -800 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 240 -620 0 1 {name=R4 w=2.7e-06 l=1.273e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R3} 60 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -620 0 0 {name=R3 w=2.7e-06 l=1.273e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Swing 0.44 V at tt and 0.29 V at slow_cold.
Keep it there, because below about 0.29 V at
slow_cold pa_core's OOK rise after a long
off slows sharply.} 740 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 -240 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 240 -240 0 1 {name=l22 lab=vss}
T {Two emitters, because the base sits a
swing above the collector and one emitter
ran into soft saturation at -40 C} -220 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 580 -240 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l26 lab=vss}
T {as Q1} 620 -290 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 320 -160 0 0 {name=l21 lab=tail}
C {devices/capa.sym} 520 -30 0 0 {name=Cwt m=1 value=2f}
C {devices/lab_pin.sym} 520 0 0 1 {name=l58 lab=vss}
T {wire estimate, pair
emitters to the tail mirror} 600 -75 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 -340 0 0 {name=Cwon m=1 value=8f}
T {as Cwop} 920 -355 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 -340 0 0 {name=Cwop m=1 value=8f}
T {wire estimate, 80 um to
the quad or the OOK switch} 1200 -355 0 0 0.2 0.2 {}
T {Tail bias and power-down} -300 -20 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 130 0 1 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 130 0 0 {name=l34 lab=vss}
T {PTAT input diode} -140 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 100 190 0 0 {name=l33 lab=diode_sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 250 0 0 {name=M7 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 250 0 0 {name=l36 lab=vcc}
T {copies the drop of M6 so the ratio holds} -280 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 130 0 0 {name=M5 l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 130 0 1 {name=l42 lab=vss}
T {Tail mirror, 150 to 1 after narrow-width
loss. Short channels keep the gate small,
because the PTAT current alone charges it
at wake-up.} 510 100 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 400 190 0 1 {name=l41 lab=tail_sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 250 0 0 {name=M6 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bottom switch} 510 240 0 0 0.2 0.2 {}
N -1600 -680 -1000 -680 {lab=vcc}
N -1000 -680 -800 -680 {lab=vcc}
N -800 -680 240 -680 {lab=vcc}
N 240 -680 560 -680 {lab=vcc}
N -1000 -680 -1000 -630 {lab=vcc}
N -1000 -630 -1000 -600 {lab=vcc}
N -800 -680 -800 -610 {lab=vcc}
N 240 -680 240 -650 {lab=vcc}
N 560 -680 560 -650 {lab=vcc}
N -1600 -600 -1040 -600 {lab=pdk}
N -1080 -440 -1000 -440 {lab=pdk}
N -1000 -440 -920 -440 {lab=pdk}
N -1000 -440 -1000 -400 {lab=pdk}
N -1000 -570 -1000 -520 {lab=term_mid}
N -1120 -520 -1060 -520 {lab=term_mid}
N -1060 -520 -1000 -520 {lab=term_mid}
N -1000 -520 -880 -520 {lab=term_mid}
N -880 -520 -800 -520 {lab=term_mid}
N -800 -550 -800 -520 {lab=term_mid}
N -800 -520 -700 -520 {lab=term_mid}
N -1120 -520 -1120 -470 {lab=term_mid}
N -880 -520 -880 -470 {lab=term_mid}
N -1120 -410 -1120 -380 {lab=term_p}
N -1120 -380 -1120 -350 {lab=term_p}
N -880 -410 -880 -380 {lab=term_n}
N -880 -380 -880 -350 {lab=term_n}
N -1600 -240 -1400 -240 {lab=in_p}
N -1400 -240 -1120 -240 {lab=in_p}
N -1120 -240 200 -240 {lab=in_p}
N -1120 -290 -1120 -240 {lab=in_p}
N -1600 -100 -1400 -100 {lab=in_n}
N -1400 -100 -880 -100 {lab=in_n}
N -880 -100 700 -100 {lab=in_n}
N -880 -290 -880 -100 {lab=in_n}
N 700 -100 700 -240 {lab=in_n}
N 700 -240 600 -240 {lab=in_n}
N 240 -590 240 -440 {lab=out_n}
N 240 -440 240 -270 {lab=out_n}
N 240 -440 840 -440 {lab=out_n}
N 840 -440 1300 -440 {lab=out_n}
N 840 -440 840 -370 {lab=out_n}
N 560 -590 560 -480 {lab=out_p}
N 560 -480 560 -270 {lab=out_p}
N 560 -480 1120 -480 {lab=out_p}
N 1120 -480 1300 -480 {lab=out_p}
N 1120 -480 1120 -370 {lab=out_p}
N 240 -210 240 -160 {lab=tail}
N 240 -160 320 -160 {lab=tail}
N 320 -160 400 -160 {lab=tail}
N 560 -210 560 -160 {lab=tail}
N 560 -160 400 -160 {lab=tail}
N 400 -160 400 -60 {lab=tail}
N 400 -60 400 100 {lab=tail}
N 400 -60 520 -60 {lab=tail}
N -1600 60 100 60 {lab=ibias}
N 100 60 100 100 {lab=ibias}
N 200 60 100 60 {lab=ibias}
N 200 130 200 60 {lab=ibias}
N 140 130 200 130 {lab=ibias}
N 200 130 360 130 {lab=ibias}
N 100 160 100 190 {lab=diode_sw}
N 100 190 100 220 {lab=diode_sw}
N 400 160 400 190 {lab=tail_sw}
N 400 190 400 220 {lab=tail_sw}
N -1600 340 320 340 {lab=en}
N 320 340 320 250 {lab=en}
N 320 250 360 250 {lab=en}
N 100 250 100 280 {lab=vss}
N 100 280 100 480 {lab=vss}
N 400 250 400 280 {lab=vss}
N 400 280 400 480 {lab=vss}
N 840 -310 840 480 {lab=vss}
N 1120 -310 1120 480 {lab=vss}
N -1600 480 100 480 {lab=vss}
N 100 480 400 480 {lab=vss}
N 400 480 840 480 {lab=vss}
N 840 480 1120 480 {lab=vss}
