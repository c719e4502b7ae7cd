v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=pdk}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=pdk_b}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=t_third}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=t_half}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=t_twothird}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=bottom}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pdk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {cuts the divider when awake} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=pdk_b}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=vcc}
T {cuts the divider when awake} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=R1 w=0.5e-6 l=125e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=lower}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=bottom}
T {six equal units keep the taps ratiometric and the string under 0.25 uA at 85 C} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=R2 w=0.5e-6 l=125e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l11 lab=t_third}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l12 lab=lower}
T {same unit as R1} 1120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=R3 w=0.5e-6 l=125e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l13 lab=t_half}
C {devices/lab_pin.sym} 0 270 0 0 {name=l14 lab=t_third}
T {same unit as R1} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 240 0 0 {name=R4 w=0.5e-6 l=125e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 360 210 0 0 {name=l15 lab=t_twothird}
C {devices/lab_pin.sym} 360 270 0 0 {name=l16 lab=t_half}
T {same unit as R1} 400 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 240 0 0 {name=R5 w=0.5e-6 l=125e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 720 210 0 0 {name=l17 lab=upper}
C {devices/lab_pin.sym} 720 270 0 0 {name=l18 lab=t_twothird}
T {same unit as R1} 760 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 240 0 0 {name=R6 w=0.5e-6 l=125e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 1080 210 0 0 {name=l19 lab=top}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l20 lab=upper}
T {same unit as R1} 1120 285 0 0 0.2 0.2 {}
