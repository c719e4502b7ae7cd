v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1500 -400 0 1 {name=p1 lab=lo_p}
C {devices/iopin.sym} -1500 -260 0 1 {name=p2 lab=lo_n}
C {devices/iopin.sym} 1400 140 0 0 {name=p3 lab=vb}
C {devices/iopin.sym} -1500 -640 0 1 {name=p4 lab=d_p}
C {devices/iopin.sym} -1500 -520 0 1 {name=p5 lab=d_n}
C {devices/iopin.sym} 2600 -880 0 0 {name=p6 lab=out_p}
C {devices/iopin.sym} 2600 -760 0 0 {name=p7 lab=out_n}
C {devices/iopin.sym} -1500 40 0 1 {name=p8 lab=ibias}
C {devices/iopin.sym} -1500 -60 0 1 {name=p9 lab=en}
C {devices/iopin.sym} -820 300 0 1 {name=p10 lab=pdk}
C {devices/iopin.sym} -1500 -120 0 1 {name=p11 lab=vcc}
C {devices/iopin.sym} -1500 600 0 1 {name=p12 lab=vss}
T {Gilbert cell} -300 -1040 0 0 0.5 0.5 {}
T {Data inputs} -1440 -760 0 0 0.5 0.5 {}
C {devices/capa.sym} -1380 -610 0 0 {name=Cwdp m=1 value=2f}
C {devices/lab_pin.sym} -1380 -580 0 0 {name=l126 lab=vss}
T {wire estimate, 20 um across two quad bases} -1310 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 -610 0 0 {name=C3 model=cap_cmim w=3.5e-06 l=3.5e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -580 0 0 {name=l28 lab=vss}
T {AC ground for LO ripple on the
quad bases, kept small so the
data edge stays fast} -660 -630 0 0 0.2 0.2 {}
C {devices/capa.sym} -1380 -490 0 0 {name=Cwdn m=1 value=2f}
C {devices/lab_pin.sym} -1380 -460 0 0 {name=l128 lab=vss}
T {as Cwdp} -1310 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 -490 0 0 {name=C4 model=cap_cmim w=3.5e-06 l=3.5e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -460 0 0 {name=l30 lab=vss}
T {as C3} -660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 -640 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -380 -640 0 1 {name=l14 lab=vss}
T {quad at peak fT density keeps
the commutating charge small} -700 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -180 -640 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -200 -640 0 0 {name=l18 lab=vss}
T {each quad device
drawn on its own} -170 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 -640 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 200 -640 0 1 {name=l26 lab=vss}
T {each quad device
drawn on its own} 215 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -640 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 460 -640 0 1 {name=l20 lab=d_p}
T {each quad device
drawn on its own} 440 -740 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -220 -480 0 1 {name=l1 lab=e_p}
C {devices/capa.sym} -160 -450 0 0 {name=Cwep m=1 value=2f}
C {devices/lab_pin.sym} -160 -420 0 1 {name=l134 lab=vss}
T {wire estimate, LO pair
collector to the quad emitters} -100 -465 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 220 -480 0 0 {name=l5 lab=e_n}
C {devices/capa.sym} 160 -450 0 1 {name=Cwen m=1 value=2f}
C {devices/lab_pin.sym} 160 -420 0 0 {name=l136 lab=vss}
T {as Cwep} 180 -465 0 0 0.2 0.2 {}
T {LO inputs} -1100 -450 0 0 0.5 0.5 {}
C {devices/capa.sym} -1380 -370 0 0 {name=Cwlp m=1 value=3f}
C {devices/lab_pin.sym} -1380 -340 0 0 {name=l130 lab=vss}
T {wire estimate, 30 um
from the balun winding} -1310 -385 0 0 0.2 0.2 {}
C {devices/capa.sym} -1380 -230 0 0 {name=Cwln m=1 value=3f}
C {devices/lab_pin.sym} -1380 -200 0 0 {name=l132 lab=vss}
T {as Cwlp} -1310 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -330 0 0 {name=R7 w=4e-06 l=6.548e-07 model=rppd body=vss spiceprefix=X b=0 m=1}
T {swamps the LO pair input so the
drive stays small enough to keep
the pair out of saturation} -740 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -310 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} -290 -400 0 1 {name=l4 lab=vss}
T {LO pair near peak fT density} -640 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 310 -400 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 290 -400 0 0 {name=l8 lab=vss}
T {drawn apart from Q1 for its own mismatch draw} 470 -420 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -150 -320 0 0 {name=l3 lab=tail}
C {devices/capa.sym} 100 -200 0 0 {name=Cwt m=1 value=2f}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l142 lab=vss}
T {wire estimate, LO pair emitters
to the tail device} 160 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -820 0 0 {name=R8 w=2e-06 l=4.40e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Damps the collector node so a flip settles quickly. The node
stays tuned below 84 GHz, because tuned to 84 GHz it let mismatch
move the phase between the states by up to 21 degrees. A lower
value costs drive, Psat and OOK rise at the cold corners.} 500 -1000 0 0 0.2 0.2 {}
T {Outputs to the xfmr_mod winding} 1400 -1040 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -630 0 0 {name=C6 model=cap_cmim w=6.3e-06 l=6.3e-06 m=1 spiceprefix=X}
T {as C5} 1540 -645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 -630 0 0 {name=Cwon m=1 value=4f}
T {as Cwop} 1720 -645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 -630 0 0 {name=Cwop m=1 value=4f}
T {wire estimate, 40 um
of top metal to the
xfmr_mod winding} 1960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -630 0 0 {name=C5 model=cap_cmim w=6.3e-06 l=6.3e-06 m=1 spiceprefix=X}
T {shorts the common-mode 2LO
current so the quad stays
out of saturation} 2330 -650 0 0 0.2 0.2 {}
T {PTAT mirror and tail replica} -1100 -215 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1120 -60 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the mirror off
when en is low} -1400 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -60 0 1 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second mirror step, diode} -860 -113 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -60 0 0 {name=M7 l=1u w=93u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {feeds the replica at
one tenth of the tail} -600 -100 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -970 0 0 0 {name=l69 lab=pgate}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 100 0 1 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PTAT input diode} -1400 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 100 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -900 100 0 1 {name=l64 lab=vss}
T {first mirror step} -830 95 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -900 160 0 0 {name=l63 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 220 0 0 {name=M5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -940 220 0 0 {name=l66 lab=en}
T {bias switch} -830 215 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -560 0 0 0 {name=l43 lab=rep}
C {sg13g2_pr/rppd.sym} -640 50 0 0 {name=R1 w=1e-06 l=1.908e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {ten times R2, equal base drops} -860 30 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -570 150 0 0 {name=l44 lab=rep_base}
C {sg13g2_pr/npn13G2.sym} -480 150 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -460 150 0 1 {name=l46 lab=vss}
T {tail replica} -620 175 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -560 220 0 0 {name=l45 lab=rep_emit}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 300 0 0 {name=M2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -500 300 0 0 {name=l48 lab=en}
T {one tenth of M1,
same drop} -440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 300 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M16,
replica emitter} -690 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 150 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -360 150 0 0 {name=l144 lab=pdk}
T {Pulls the tail mirror bases to vss in
power-down. With M1, M2 and M7 off the
mirror nodes otherwise float and drift
for tens of microseconds.} -330 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 150 0 0 {name=R2 w=1e-06 l=1.664e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {isolates the tail base
from the replica} -185 192 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -160 240 0 0 {name=l54 lab=tail_base}
C {sg13g2_pr/cap_cmim.sym} -200 270 0 0 {name=C1 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
T {quiet tail base} -180 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 240 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 0 240 0 1 {name=l38 lab=vss}
T {tail mirror, ten emitters
per replica emitter} 60 220 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 100 300 0 1 {name=l37 lab=tail_emit}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 390 0 0 {name=M1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 390 0 0 {name=l40 lab=en}
T {bottom switch, wide for a 50 mV drop} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 390 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 390 0 0 {name=l148 lab=pdk}
T {as M16, tail emitter} 215 450 0 0 0.2 0.2 {}
T {Keeper} 340 -80 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 240 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 240 0 0 {name=l116 lab=pdk}
C {devices/lab_pin.sym} 560 240 0 1 {name=l118 lab=vss}
T {keeper onto the tail} 340 232 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 -30 0 1 {name=R5 w=5e-07 l=0.003281 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {own keeper string, always on (about
0.2 uA), so its tap already sits at
its level when power-down begins} 880 -100 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 760 300 0 0 {name=l108 lab=keep_tap}
C {sg13g2_pr/cap_cmim.sym} 640 360 0 0 {name=CKT model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
T {about 5 pF reservoir on the tap: the LO bias
capacitor and the tail hand it their charge at
power-down entry, which lifted the tail device
to 1.65 V for microseconds} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 480 0 1 {name=R6 w=5e-07 l=0.002807 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {tap holds the tail and
LO bases so the LO pair
stays below 1.6 V} 880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 240 0 1 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 240 0 1 {name=l120 lab=pdk}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l122 lab=vss}
T {keeper onto
the LO bases} 880 165 0 0 0.2 0.2 {}
T {vb divider} 1160 -240 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 1120 170 0 0 {name=C2 model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
T {common-mode
ground at the
balun centre
tap} 1135 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -60 0 1 {name=M11 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opens the vb divider
when off} 1290 -115 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1240 20 0 1 {name=l89 lab=vb_top}
C {sg13g2_pr/rppd.sym} 1240 80 0 0 {name=R3 w=1e-06 l=1.753e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {ratio lifts the tail enough
that the LO pair stays
below 1.6 V when hot} 1050 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=R4 w=1e-06 l=9.789e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {300 uA keeps vb stiff against
the LO pair base current} 1400 180 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1220 260 0 0 {name=l97 lab=vb_rep}
C {sg13g2_pr/npn13G2.sym} 1220 320 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1240 320 0 1 {name=l100 lab=vss}
T {replica VBE of the LO pair} 1320 310 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1240 380 0 1 {name=l99 lab=vb_emit}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 440 0 0 {name=M12 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 440 0 0 {name=l102 lab=en}
T {opens the vb divider when off} 1330 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -60 0 1 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {local enable inverse} 1680 -75 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1400 0 0 0 {name=l81 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 60 0 1 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l86 lab=en}
T {minimum inverter, static load only} 1680 45 0 0 0.2 0.2 {}
N -1500 -640 -1380 -640 {lab=d_p}
N -1380 -640 -800 -640 {lab=d_p}
N -800 -640 -420 -640 {lab=d_p}
N 420 -640 460 -640 {lab=d_p}
N -1500 -520 -1380 -520 {lab=d_n}
N -1380 -520 -800 -520 {lab=d_n}
N -800 -520 0 -520 {lab=d_n}
N 0 -520 0 -640 {lab=d_n}
N -160 -640 0 -640 {lab=d_n}
N 0 -640 160 -640 {lab=d_n}
N -380 -670 -380 -880 {lab=out_p}
N -380 -880 200 -880 {lab=out_p}
N 200 -880 480 -880 {lab=out_p}
N 200 -670 200 -880 {lab=out_p}
N 480 -880 480 -850 {lab=out_p}
N 480 -880 1880 -880 {lab=out_p}
N 1880 -880 2200 -880 {lab=out_p}
N 2200 -880 2600 -880 {lab=out_p}
N 1880 -880 1880 -660 {lab=out_p}
N 2200 -880 2200 -660 {lab=out_p}
N -200 -670 -200 -760 {lab=out_n}
N -200 -760 380 -760 {lab=out_n}
N 380 -670 380 -760 {lab=out_n}
N 380 -760 480 -760 {lab=out_n}
N 480 -790 480 -760 {lab=out_n}
N 480 -760 1400 -760 {lab=out_n}
N 1400 -760 1640 -760 {lab=out_n}
N 1640 -760 2600 -760 {lab=out_n}
N 1400 -760 1400 -660 {lab=out_n}
N 1640 -760 1640 -660 {lab=out_n}
N 1400 -600 1400 -540 {lab=vss}
N 1640 -600 1640 -540 {lab=vss}
N 1880 -600 1880 -540 {lab=vss}
N 2200 -600 2200 -540 {lab=vss}
N 1400 -540 1640 -540 {lab=vss}
N 1640 -540 1880 -540 {lab=vss}
N 1880 -540 2200 -540 {lab=vss}
N 2200 -540 2200 600 {lab=vss}
N -380 -610 -380 -570 {lab=e_p}
N -380 -570 -290 -570 {lab=e_p}
N -200 -610 -200 -570 {lab=e_p}
N -200 -570 -290 -570 {lab=e_p}
N -290 -570 -290 -480 {lab=e_p}
N -290 -480 -290 -430 {lab=e_p}
N -290 -480 -220 -480 {lab=e_p}
N -220 -480 -160 -480 {lab=e_p}
N 380 -610 380 -570 {lab=e_n}
N 380 -570 290 -570 {lab=e_n}
N 200 -610 200 -570 {lab=e_n}
N 200 -570 290 -570 {lab=e_n}
N 290 -570 290 -480 {lab=e_n}
N 290 -480 290 -430 {lab=e_n}
N 290 -480 220 -480 {lab=e_n}
N 220 -480 160 -480 {lab=e_n}
N -1500 -400 -1380 -400 {lab=lo_p}
N -1380 -400 -900 -400 {lab=lo_p}
N -900 -400 -330 -400 {lab=lo_p}
N -900 -400 -900 -360 {lab=lo_p}
N -900 -300 -900 -260 {lab=lo_n}
N -1500 -260 -1380 -260 {lab=lo_n}
N -1380 -260 -900 -260 {lab=lo_n}
N -900 -260 440 -260 {lab=lo_n}
N 440 -260 440 -400 {lab=lo_n}
N 440 -400 330 -400 {lab=lo_n}
N -290 -370 -290 -320 {lab=tail}
N -290 -320 -150 -320 {lab=tail}
N -150 -320 0 -320 {lab=tail}
N 290 -370 290 -320 {lab=tail}
N 290 -320 0 -320 {lab=tail}
N 0 -320 0 -230 {lab=tail}
N 0 -230 100 -230 {lab=tail}
N 0 -230 0 -20 {lab=tail}
N 0 -20 0 210 {lab=tail}
N 0 -20 560 -20 {lab=tail}
N 560 -20 560 210 {lab=tail}
N -1500 -120 -1100 -120 {lab=vcc}
N -1100 -120 -900 -120 {lab=vcc}
N -900 -120 -680 -120 {lab=vcc}
N -680 -120 860 -120 {lab=vcc}
N 860 -120 1240 -120 {lab=vcc}
N 1240 -120 1520 -120 {lab=vcc}
N -1100 -120 -1100 -90 {lab=vcc}
N -1100 -90 -1100 -60 {lab=vcc}
N -900 -120 -900 -90 {lab=vcc}
N -900 -90 -900 -60 {lab=vcc}
N -680 -120 -680 -90 {lab=vcc}
N -680 -90 -680 -60 {lab=vcc}
N 860 -120 860 -60 {lab=vcc}
N 1240 -120 1240 -90 {lab=vcc}
N 1240 -90 1240 -60 {lab=vcc}
N 1520 -120 1520 -90 {lab=vcc}
N 1520 -90 1520 -60 {lab=vcc}
N -1500 -60 -1140 -60 {lab=en}
N -860 -60 -800 -60 {lab=pgate}
N -800 -60 -720 -60 {lab=pgate}
N -800 -60 -800 0 {lab=pgate}
N -800 0 -900 0 {lab=pgate}
N -900 -30 -900 0 {lab=pgate}
N -1100 -30 -1100 0 {lab=pgate}
N -1100 0 -970 0 {lab=pgate}
N -970 0 -900 0 {lab=pgate}
N -900 0 -900 70 {lab=pgate}
N -1500 40 -1140 40 {lab=ibias}
N -1140 40 -1020 40 {lab=ibias}
N -1140 40 -1140 70 {lab=ibias}
N -1020 40 -1020 100 {lab=ibias}
N -1100 100 -1020 100 {lab=ibias}
N -1020 100 -940 100 {lab=ibias}
N -1140 100 -1140 130 {lab=vss}
N -1140 130 -1140 600 {lab=vss}
N -900 130 -900 160 {lab=sw}
N -900 160 -900 190 {lab=sw}
N -900 220 -900 250 {lab=vss}
N -900 250 -900 600 {lab=vss}
N -680 -30 -680 0 {lab=rep}
N -680 0 -640 0 {lab=rep}
N -640 0 -560 0 {lab=rep}
N -560 0 -460 0 {lab=rep}
N -460 0 -320 0 {lab=rep}
N -320 0 -200 0 {lab=rep}
N -640 0 -640 20 {lab=rep}
N -460 0 -460 120 {lab=rep}
N -320 0 -320 120 {lab=rep}
N -200 0 -200 120 {lab=rep}
N -640 80 -640 150 {lab=rep_base}
N -640 150 -570 150 {lab=rep_base}
N -570 150 -500 150 {lab=rep_base}
N -320 150 -320 180 {lab=vss}
N -320 180 -320 600 {lab=vss}
N -200 180 -200 240 {lab=tail_base}
N -200 240 -160 240 {lab=tail_base}
N -160 240 -40 240 {lab=tail_base}
N -200 300 -200 600 {lab=vss}
N -460 180 -460 220 {lab=rep_emit}
N -460 220 -460 270 {lab=rep_emit}
N -460 220 -560 220 {lab=rep_emit}
N -560 220 -700 220 {lab=rep_emit}
N -700 220 -700 270 {lab=rep_emit}
N -460 300 -460 330 {lab=vss}
N -460 330 -460 600 {lab=vss}
N -820 300 -740 300 {lab=pdk}
N -700 300 -700 330 {lab=vss}
N -700 330 -700 600 {lab=vss}
N 0 270 0 300 {lab=tail_emit}
N 0 300 0 360 {lab=tail_emit}
N 0 300 100 300 {lab=tail_emit}
N 100 300 200 300 {lab=tail_emit}
N 200 300 200 360 {lab=tail_emit}
N 0 390 0 420 {lab=vss}
N 0 420 0 600 {lab=vss}
N 200 390 200 420 {lab=vss}
N 200 420 200 600 {lab=vss}
N 560 270 560 300 {lab=keep_tap}
N 560 300 640 300 {lab=keep_tap}
N 640 300 760 300 {lab=keep_tap}
N 760 300 860 300 {lab=keep_tap}
N 860 300 1000 300 {lab=keep_tap}
N 860 0 860 300 {lab=keep_tap}
N 640 300 640 330 {lab=keep_tap}
N 860 300 860 450 {lab=keep_tap}
N 1000 270 1000 300 {lab=keep_tap}
N 640 390 640 600 {lab=vss}
N 860 510 860 600 {lab=vss}
N 1000 210 1000 140 {lab=vb}
N 1000 140 1120 140 {lab=vb}
N 1120 140 1240 140 {lab=vb}
N 1240 140 1400 140 {lab=vb}
N 1120 200 1120 600 {lab=vss}
N 1240 -30 1240 20 {lab=vb_top}
N 1240 20 1240 50 {lab=vb_top}
N 1240 110 1240 140 {lab=vb}
N 1240 140 1240 170 {lab=vb}
N 1240 230 1240 260 {lab=vb_rep}
N 1240 260 1240 290 {lab=vb_rep}
N 1200 320 1200 260 {lab=vb_rep}
N 1200 260 1220 260 {lab=vb_rep}
N 1220 260 1240 260 {lab=vb_rep}
N 1240 350 1240 380 {lab=vb_emit}
N 1240 380 1240 410 {lab=vb_emit}
N 1240 440 1240 470 {lab=vss}
N 1240 470 1240 600 {lab=vss}
N 1520 -30 1520 0 {lab=en_b}
N 1520 0 1520 30 {lab=en_b}
N 1520 0 1400 0 {lab=en_b}
N 1400 0 1340 0 {lab=en_b}
N 1340 0 1340 -60 {lab=en_b}
N 1340 -60 1280 -60 {lab=en_b}
N 1560 -60 1600 -60 {lab=en}
N 1600 -60 1600 0 {lab=en}
N 1600 0 1600 60 {lab=en}
N 1600 60 1560 60 {lab=en}
N 1600 0 1640 0 {lab=en}
N 1520 60 1520 90 {lab=vss}
N 1520 90 1520 600 {lab=vss}
N -1500 600 -1140 600 {lab=vss}
N -1140 600 -900 600 {lab=vss}
N -900 600 -700 600 {lab=vss}
N -700 600 -460 600 {lab=vss}
N -460 600 -320 600 {lab=vss}
N -320 600 -200 600 {lab=vss}
N -200 600 0 600 {lab=vss}
N 0 600 200 600 {lab=vss}
N 200 600 640 600 {lab=vss}
N 640 600 860 600 {lab=vss}
N 860 600 1120 600 {lab=vss}
N 1120 600 1240 600 {lab=vss}
N 1240 600 1520 600 {lab=vss}
N 1520 600 2200 600 {lab=vss}
