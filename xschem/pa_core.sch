v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 300 0 1 {name=p1 lab=in_p}
C {devices/iopin.sym} -1300 560 0 1 {name=p2 lab=in_n}
C {devices/iopin.sym} -1500 300 0 0 {name=p3 lab=vb}
C {devices/iopin.sym} 1700 -200 0 0 {name=p4 lab=out_p}
C {devices/iopin.sym} 1300 -120 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} -1300 900 0 1 {name=p6 lab=ook_p}
C {devices/iopin.sym} 1300 900 0 0 {name=p7 lab=ook_n}
C {devices/iopin.sym} -6100 50 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} -2500 2050 0 1 {name=p9 lab=en}
C {devices/iopin.sym} 2640 -120 0 1 {name=p10 lab=pdk}
C {devices/iopin.sym} 2880 -120 0 1 {name=p11 lab=pdk_b}
C {devices/iopin.sym} 3500 -90 0 0 {name=p12 lab=keep}
C {devices/iopin.sym} -1400 -720 0 1 {name=p13 lab=vcc}
C {devices/iopin.sym} -1000 480 0 1 {name=p14 lab=vss}
T {RF stack pair} -300 -300 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} -480 0 0 1 {name=QUp model=npn13G2 spiceprefix=X Nx=8}
T {1/1.3 of the lower area trims the parasitic capacitance to ground} -520 -60 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -560 0 0 0 {name=l101 lab=vss}
C {sg13g2_pr/npn13G2.sym} -520 300 0 0 {name=QLp model=npn13G2 spiceprefix=X Nx=10}
T {peak fT at the Psat current, carries the full drive} -560 310 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -440 300 0 1 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} -500 400 0 1 {name=RBALp w=2.5e-05 l=5e-07 model=rppd body=vss spiceprefix=X b=0 m=2}
T {ballast lowers the electro-thermal loop gain; 0.5 um is the shortest rppd the kit draws, so w grew with it} -520 445 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -500 350 0 1 {name=l103 lab=bal_p}
C {sg13g2_pr/cap_cmim.sym} -150 60 0 0 {name=CUBp model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {differential virtual ground; 8 um holds ub through the envelope overshoot at an OOK rise, which took the upper device to 3.22 V at fast_cold with 5 um} -440 -60 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 0 0 0 0 {name=l104 lab=ub}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 180 0 0 {name=MKp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper switch, minimum size for little load on the middle node} -860 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -660 180 0 0 {name=l105 lab=pdk}
C {devices/lab_pin.sym} -620 180 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 180 0 0 {name=MKBp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -840 180 0 0 {name=l107 lab=pdk_b}
C {devices/lab_pin.sym} -800 180 0 1 {name=l108 lab=vcc}
C {devices/lab_pin.sym} -710 240 0 0 {name=l109 lab=keep}
C {devices/lab_wire.sym} -560 150 0 0 {name=l110 lab=mid_p}
C {sg13g2_pr/rhigh.sym} -960 80 0 1 {name=RHTp w=1e-06 l=2.085e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {holds the middle node at vcc/2 in OOK-off, 1% short to offset the substrate bias of the top resistor} -1160 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -960 50 0 1 {name=l111 lab=vcch}
C {sg13g2_pr/rhigh.sym} -960 220 0 1 {name=RHBp w=1e-06 l=2.106e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -960 250 0 1 {name=l112 lab=hold_bot}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QUn model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 560 0 0 1 {name=l121 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 300 0 1 {name=QLn model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 440 300 0 0 {name=l122 lab=vss}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RBALn w=2.5e-05 l=5e-07 model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 500 350 0 0 {name=l123 lab=bal_n}
C {sg13g2_pr/cap_cmim.sym} 150 60 0 1 {name=CUBn model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 180 0 1 {name=MKn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 180 0 1 {name=l125 lab=pdk}
C {devices/lab_pin.sym} 620 180 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 180 0 1 {name=MKBn l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 180 0 1 {name=l127 lab=pdk_b}
C {devices/lab_pin.sym} 800 180 0 0 {name=l128 lab=vcc}
C {devices/lab_pin.sym} 710 240 0 1 {name=l129 lab=keep}
C {devices/lab_wire.sym} 590 150 0 0 {name=l130 lab=mid_n}
C {sg13g2_pr/rhigh.sym} 960 80 0 0 {name=RHTn w=1e-06 l=2.085e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 50 0 0 {name=l131 lab=vcch}
C {sg13g2_pr/rhigh.sym} 960 220 0 0 {name=RHBn w=1e-06 l=2.106e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 250 0 0 {name=l132 lab=hold_bot}
N -500 -30 -500 -200 {lab=out_p}
N -500 -200 1400 -200 {lab=out_p}
N 1400 -200 1560 -200 {lab=out_p}
N 1560 -200 1700 -200 {lab=out_p}
N 500 -30 500 -120 {lab=out_n}
N 500 -120 1000 -120 {lab=out_n}
N 1000 -120 1160 -120 {lab=out_n}
N 1160 -120 1300 -120 {lab=out_n}
N -500 0 -560 0 {lab=vss}
N 500 0 560 0 {lab=vss}
N -500 300 -440 300 {lab=vss}
N 500 300 440 300 {lab=vss}
N -460 0 -150 0 {lab=ub}
N -150 0 0 0 {lab=ub}
N 0 0 150 0 {lab=ub}
N 150 0 460 0 {lab=ub}
N -150 0 -150 30 {lab=ub}
N 150 0 150 30 {lab=ub}
N -500 30 -500 150 {lab=mid_p}
N -500 150 -500 270 {lab=mid_p}
N 500 30 500 150 {lab=mid_n}
N 500 150 500 270 {lab=mid_n}
N -500 150 -560 150 {lab=mid_p}
N -560 150 -620 150 {lab=mid_p}
N -620 150 -800 150 {lab=mid_p}
N -800 150 -960 150 {lab=mid_p}
N -960 110 -960 150 {lab=mid_p}
N -960 150 -960 190 {lab=mid_p}
N 500 150 590 150 {lab=mid_n}
N 590 150 620 150 {lab=mid_n}
N 620 150 800 150 {lab=mid_n}
N 800 150 960 150 {lab=mid_n}
N 960 110 960 150 {lab=mid_n}
N 960 150 960 190 {lab=mid_n}
N -800 210 -710 210 {lab=keep}
N -710 210 -620 210 {lab=keep}
N -710 210 -710 240 {lab=keep}
N 800 210 710 210 {lab=keep}
N 710 210 620 210 {lab=keep}
N 710 210 710 240 {lab=keep}
N -500 330 -500 350 {lab=bal_p}
N -500 350 -500 370 {lab=bal_p}
N 500 330 500 350 {lab=bal_n}
N 500 350 500 370 {lab=bal_n}
N -1300 300 -900 300 {lab=in_p}
N -900 300 -540 300 {lab=in_p}
N 540 300 900 300 {lab=in_n}
N 900 300 1300 300 {lab=in_n}
N 1300 300 1300 560 {lab=in_n}
N 1300 560 -1300 560 {lab=in_n}
N -1000 480 -900 480 {lab=vss}
N -900 480 -500 480 {lab=vss}
N -500 480 -400 480 {lab=vss}
N -400 480 -150 480 {lab=vss}
N -150 480 150 480 {lab=vss}
N 150 480 400 480 {lab=vss}
N 400 480 500 480 {lab=vss}
N 500 480 900 480 {lab=vss}
N -500 430 -500 480 {lab=vss}
N -150 90 -150 480 {lab=vss}
N 150 90 150 480 {lab=vss}
N 500 430 500 480 {lab=vss}
T {OOK switch} -300 760 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 960 0 0 {name=MOp l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opens the divider whenever the stage is off, so no pair base sees data while n3 is held} -1060 925 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -1040 960 0 0 {name=l201 lab=en_b}
C {devices/lab_pin.sym} -1000 960 0 1 {name=l202 lab=vcc}
C {devices/lab_pin.sym} -1000 1010 0 0 {name=l203 lab=oa_p}
C {sg13g2_pr/rppd.sym} -1000 1060 0 1 {name=ROAp w=1e-06 l=1.27e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shifts the CML levels below the pair collectors, low enough in impedance for the pair base current} -1170 1055 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -840 1010 0 0 {name=COAp model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {Make the speed-up cap a little larger than the divider ratio asks, so the pair steers fully on the first step.} -860 860 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 1180 0 1 {name=ROBp w=1e-06 l=1.38e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 1300 0 0 {name=l204 lab=okp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 960 0 1 {name=MOn l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 960 0 1 {name=l205 lab=en_b}
C {devices/lab_pin.sym} 1000 960 0 0 {name=l206 lab=vcc}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l207 lab=oa_n}
C {sg13g2_pr/rppd.sym} 1000 1060 0 0 {name=ROAn w=1e-06 l=1.27e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 840 1010 0 1 {name=COAn model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 1180 0 0 {name=ROBn w=1e-06 l=1.38e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 1300 0 1 {name=l208 lab=okn}
C {sg13g2_pr/npn13G2.sym} 280 1120 0 1 {name=QA model=npn13G2 spiceprefix=X Nx=3}
T {full steering at the divided swing, drops n3 in OOK-off} 310 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1120 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 260 1040 0 1 {name=l210 lab=n3}
C {sg13g2_pr/npn13G2.sym} -280 1120 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} -200 1120 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} -260 1050 0 0 {name=l212 lab=cdum}
C {sg13g2_pr/npn13G2.sym} -280 990 0 0 {name=QCD model=npn13G2 spiceprefix=X Nx=4}
T {Use an npn cascode here, because an NMOS gate charge on the OOK edge let the dummy branch lag the n3 branch and kicked vccr.} -180 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 990 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} -300 990 0 0 {name=l214 lab=ubh}
C {devices/lab_pin.sym} -260 935 0 0 {name=l215 lab=ddum}
C {sg13g2_pr/rppd.sym} -260 880 0 0 {name=RDUM w=1e-06 l=5.92e-06 model=rppd body=vss spiceprefix=X b=0 m=16}
T {dummy load on the same rail, so the rail current is the same in both OOK states, half RL for QCD headroom} -120 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -260 820 0 0 {name=l216 lab=vccr}
C {devices/lab_wire.sym} -130 1180 0 0 {name=l217 lab=ta}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1240 0 0 {name=MTA l=0.45u w=130u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PTAT tail, deeper cut when hot and a smaller swing when cold} 80 1235 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 1240 0 0 {name=l218 lab=tg}
C {devices/lab_pin.sym} 0 1300 0 1 {name=l219 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 1500 0 1 {name=QC model=npn13G2 spiceprefix=X Nx=1}
T {steps the upper base down in OOK-off} 560 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1400 0 1 {name=MCC l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode keeps QC under 1.6 V, gate off ub so ub carries no gate charge} 420 1440 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l221 lab=ubc}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 500 1450 0 1 {name=l223 lab=ccas}
C {devices/lab_pin.sym} 500 1340 0 1 {name=l224 lab=ub}
C {sg13g2_pr/npn13G2.sym} -520 1500 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -440 1500 0 1 {name=l225 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 1400 0 0 {name=MCU l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, so QD stays out of saturation when hot} -400 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 1400 0 0 {name=l226 lab=ubc}
C {devices/lab_pin.sym} -500 1400 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} -500 1450 0 0 {name=l228 lab=cdu}
C {devices/lab_pin.sym} -500 1340 0 0 {name=l229 lab=vccu}
C {devices/lab_wire.sym} -250 1560 0 0 {name=l230 lab=tb}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1620 0 0 {name=MTB l=0.45u w=64u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PTAT step on the upper base, 0.3 V at 85 C where the upper device is hardest to cut} 80 1615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 1620 0 0 {name=l231 lab=tg}
C {devices/lab_pin.sym} -1100 1700 0 0 {name=l232 lab=vss}
N -1300 900 -1000 900 {lab=ook_p}
N -1000 900 -840 900 {lab=ook_p}
N -1000 900 -1000 930 {lab=ook_p}
N -840 900 -840 980 {lab=ook_p}
N -1000 990 -1000 1010 {lab=oa_p}
N -1000 1010 -1000 1030 {lab=oa_p}
N -1000 1090 -1000 1120 {lab=okp}
N -1000 1120 -1000 1150 {lab=okp}
N -840 1040 -840 1120 {lab=okp}
N -1000 1120 -840 1120 {lab=okp}
N -840 1120 -700 1120 {lab=okp}
N -700 1120 -300 1120 {lab=okp}
N -700 1120 -700 1300 {lab=okp}
N -700 1300 -700 1500 {lab=okp}
N -700 1500 -540 1500 {lab=okp}
N 1300 900 1000 900 {lab=ook_n}
N 1000 900 840 900 {lab=ook_n}
N 1000 900 1000 930 {lab=ook_n}
N 840 900 840 980 {lab=ook_n}
N 1000 990 1000 1010 {lab=oa_n}
N 1000 1010 1000 1030 {lab=oa_n}
N 1000 1090 1000 1120 {lab=okn}
N 1000 1120 1000 1150 {lab=okn}
N 840 1040 840 1120 {lab=okn}
N 1000 1120 840 1120 {lab=okn}
N 840 1120 700 1120 {lab=okn}
N 700 1120 300 1120 {lab=okn}
N 700 1120 700 1300 {lab=okn}
N 700 1300 700 1500 {lab=okn}
N 700 1500 540 1500 {lab=okn}
N -260 1120 -200 1120 {lab=vss}
N 260 1120 200 1120 {lab=vss}
N -260 1090 -260 1050 {lab=cdum}
N -260 1050 -260 1020 {lab=cdum}
N -260 990 -200 990 {lab=vss}
N -260 960 -260 935 {lab=ddum}
N -260 935 -260 910 {lab=ddum}
N -260 850 -260 820 {lab=vccr}
N 260 1090 260 1040 {lab=n3}
N -260 1150 -260 1180 {lab=ta}
N 260 1150 260 1180 {lab=ta}
N -260 1180 -130 1180 {lab=ta}
N -130 1180 0 1180 {lab=ta}
N 0 1180 260 1180 {lab=ta}
N 0 1180 0 1210 {lab=ta}
N 0 1240 0 1270 {lab=vss}
N 0 1270 0 1300 {lab=vss}
N -500 1500 -440 1500 {lab=vss}
N 500 1500 440 1500 {lab=vss}
N -500 1430 -500 1450 {lab=cdu}
N -500 1450 -500 1470 {lab=cdu}
N 500 1430 500 1450 {lab=ccas}
N 500 1450 500 1470 {lab=ccas}
N -500 1370 -500 1340 {lab=vccu}
N 500 1370 500 1340 {lab=ub}
N -500 1530 -500 1560 {lab=tb}
N 500 1530 500 1560 {lab=tb}
N -500 1560 -250 1560 {lab=tb}
N -250 1560 0 1560 {lab=tb}
N 0 1560 500 1560 {lab=tb}
N 0 1560 0 1590 {lab=tb}
N 0 1620 0 1650 {lab=vss}
N 0 1650 0 1700 {lab=vss}
N -1000 1210 -1000 1700 {lab=vss}
N 1000 1210 1000 1700 {lab=vss}
N -1100 1700 -1000 1700 {lab=vss}
N -1000 1700 0 1700 {lab=vss}
N 0 1700 1000 1700 {lab=vss}
T {Upper-base bias} 2200 -440 0 0 0.5 0.5 {}
C {devices/lab_pin.sym} 2300 -300 0 0 {name=l301 lab=vccu}
C {sg13g2_pr/rppd.sym} 2300 -200 0 0 {name=RU1 w=4e-06 l=2.9e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {low source impedance, ub recovers from the OOK step and the turn-on base charge in tens of ps; 2.9 um sets ub about 50 mV higher, so the middle node rises and the upper device peaks lower} 2440 -215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l302 lab=ub}
C {sg13g2_pr/npn13G2.sym} 2280 -70 0 0 {name=QDU1 model=npn13G2 spiceprefix=X Nx=3}
T {replica VBE at the upper-device current density} 2380 -55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 -70 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 2260 -20 0 0 {name=l304 lab=du}
C {sg13g2_pr/npn13G2.sym} 2280 40 0 0 {name=QDU2 model=npn13G2 spiceprefix=X Nx=3}
T {second VBE makes the tap vcc/2 + VBE} 2380 55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 40 0 1 {name=l305 lab=vss}
C {devices/lab_pin.sym} 2300 95 0 0 {name=l306 lab=ux}
C {sg13g2_pr/rppd.sym} 2300 150 0 0 {name=RU2 w=4e-06 l=3.2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 200 0 0 {name=l307 lab=ubot}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 250 0 0 {name=MUB l=0.45u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {divider off when en is low, after the headers} 2380 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l308 lab=en_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 -120 0 0 {name=MKU l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {upper-base keeper switch, a transmission gate with MKUB because the tap lies mid-supply} 2640 -75 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2680 -120 0 1 {name=l309 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -120 0 0 {name=MKUB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS half of the upper-base keeper switch} 2880 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 -120 0 1 {name=l310 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 3400 -60 0 0 {name=CK model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
T {about 5 pF reservoir on the keeper tap: takes the charge that the hold divider's ends hand back when they open, so the middle nodes move by millivolts, not tenths} 3430 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3460 340 0 1 {name=l311 lab=vss}
N 2300 -300 2300 -230 {lab=vccu}
N 2300 -170 2300 -150 {lab=ub}
N 2300 -150 2300 -130 {lab=ub}
N 2300 -130 2300 -100 {lab=ub}
N 2260 -70 2260 -130 {lab=ub}
N 2260 -130 2300 -130 {lab=ub}
N 2260 -130 2200 -130 {lab=ub}
N 2300 -70 2360 -70 {lab=vss}
N 2300 -40 2300 -20 {lab=du}
N 2300 -20 2300 10 {lab=du}
N 2260 40 2260 -20 {lab=du}
N 2260 -20 2300 -20 {lab=du}
N 2300 40 2360 40 {lab=vss}
N 2300 70 2300 95 {lab=ux}
N 2300 95 2300 120 {lab=ux}
N 2300 180 2300 200 {lab=ubot}
N 2300 200 2300 220 {lab=ubot}
N 2300 250 2300 280 {lab=vss}
N 2300 280 2300 340 {lab=vss}
N 2300 -150 2680 -150 {lab=ub}
N 2680 -150 2920 -150 {lab=ub}
N 2680 -90 2920 -90 {lab=keep}
N 2920 -90 3400 -90 {lab=keep}
N 3400 -90 3500 -90 {lab=keep}
N 3400 -30 3400 340 {lab=vss}
N 2300 340 3400 340 {lab=vss}
N 3400 340 3460 340 {lab=vss}
T {Cascode references} 1900 430 0 0 0.5 0.5 {}
C {devices/lab_pin.sym} 2300 500 0 0 {name=l321 lab=vccr}
C {sg13g2_pr/rppd.sym} 2300 560 0 0 {name=RUC1 w=1e-06 l=1.2e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {cascode references at 0.9 vccr (ubh, dummy cascode) and 0.75 vccr (ubc, gates)} 2440 545 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2430 620 0 0 {name=l322 lab=ubh}
C {sg13g2_pr/cap_cmim.sym} 2560 650 0 0 {name=CUH model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {holds ubh against the dummy cascode base current} 2660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 680 0 0 {name=RUC3 w=1e-06 l=1.82e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2170 740 0 0 {name=l323 lab=ubc}
C {sg13g2_pr/cap_cmim.sym} 2040 770 0 1 {name=CUC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {holds ubc against the cascode base and gate charge at OOK edges} 2020 810 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 800 0 0 {name=RUC2 w=1e-06 l=9.2e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2620 900 0 1 {name=l324 lab=vss}
N 2300 500 2300 530 {lab=vccr}
N 2300 590 2300 620 {lab=ubh}
N 2300 620 2300 650 {lab=ubh}
N 2300 620 2430 620 {lab=ubh}
N 2430 620 2560 620 {lab=ubh}
N 2560 680 2560 900 {lab=vss}
N 2300 710 2300 740 {lab=ubc}
N 2300 740 2300 770 {lab=ubc}
N 2300 740 2170 740 {lab=ubc}
N 2170 740 2040 740 {lab=ubc}
N 2040 800 2040 900 {lab=vss}
N 2300 830 2300 900 {lab=vss}
N 2040 900 2300 900 {lab=vss}
N 2300 900 2560 900 {lab=vss}
N 2560 900 2620 900 {lab=vss}
T {Headers} -1400 -860 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -660 0 0 {name=MPU l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {millivolt drop at the divider current} -1000 -550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1020 -660 0 0 {name=l401 lab=en_b}
C {devices/lab_pin.sym} -980 -580 0 1 {name=l402 lab=vccu}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -660 0 0 {name=MPB l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp rail supply} -500 -550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -520 -660 0 0 {name=l403 lab=en_b}
C {devices/lab_pin.sym} -480 -580 0 1 {name=l404 lab=vccb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -660 0 0 {name=MPR l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer and replica supply, its current is the same in both OOK states} 0 -550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l405 lab=en_b}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l406 lab=vccr}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -660 0 0 {name=MPH l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {own switch, so the tap sits at vcc/2 without the divider drop} 500 -550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -660 0 0 {name=l407 lab=en_s3}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l408 lab=vcch}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -660 0 0 {name=MHB l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the hold dividers about 40 ns after power-down begins, one gate delay before MPH} 1100 -550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -660 0 0 {name=l409 lab=en_s2}
C {devices/lab_pin.sym} 1120 -740 0 1 {name=l410 lab=hold_bot}
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l411 lab=vss}
N -1400 -720 -980 -720 {lab=vcc}
N -980 -720 -480 -720 {lab=vcc}
N -480 -720 20 -720 {lab=vcc}
N 20 -720 520 -720 {lab=vcc}
N -980 -720 -980 -690 {lab=vcc}
N -980 -690 -980 -660 {lab=vcc}
N -980 -630 -980 -580 {lab=vccu}
N -480 -720 -480 -690 {lab=vcc}
N -480 -690 -480 -660 {lab=vcc}
N -480 -630 -480 -580 {lab=vccb}
N 20 -720 20 -690 {lab=vcc}
N 20 -690 20 -660 {lab=vcc}
N 20 -630 20 -580 {lab=vccr}
N 520 -720 520 -690 {lab=vcc}
N 520 -690 520 -660 {lab=vcc}
N 520 -630 520 -580 {lab=vcch}
N 1120 -690 1120 -740 {lab=hold_bot}
N 1120 -660 1120 -630 {lab=vss}
N 1120 -630 1120 -580 {lab=vss}
T {Clamp} -1800 -480 0 0 0.5 0.5 {}
C {devices/lab_pin.sym} -1700 -380 0 1 {name=l501 lab=vccb}
C {sg13g2_pr/rppd.sym} -1700 -320 0 1 {name=RC w=4e-06 l=4.35e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {feeds the follower and the clamp at the lowest supply} -1720 -410 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -1700 -150 0 0 {name=l502 lab=cq}
C {sg13g2_pr/npn13G2.sym} -1620 -200 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=2}
T {clamp at 2 VBE as two diodes in series, so neither device holds more than one VBE; follower out of saturation when on} -1560 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1540 -200 0 1 {name=l503 lab=vss}
C {devices/lab_pin.sym} -1640 -155 0 0 {name=l504 lab=cm}
C {sg13g2_pr/npn13G2.sym} -1620 -110 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/cap_cmim.sym} -1400 -220 0 0 {name=CCQ model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
T {supplies the follower during the turn-on charge} -1380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1170 -220 0 0 {name=MSCQ l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the clamp node at vss in power-down, where the two clamp diodes leave it floating; it drifted 23 mV in 10 us at fast_hot_low} -1090 -235 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1190 -220 0 0 {name=l505 lab=en_b}
C {devices/lab_pin.sym} -1090 -40 0 1 {name=l506 lab=vss}
N -1700 -380 -1700 -350 {lab=vccb}
N -1700 -290 -1700 -250 {lab=cq}
N -1700 -250 -1700 -150 {lab=cq}
N -1700 -150 -1700 170 {lab=cq}
N -1700 -250 -1640 -250 {lab=cq}
N -1640 -250 -1600 -250 {lab=cq}
N -1600 -250 -1400 -250 {lab=cq}
N -1400 -250 -1150 -250 {lab=cq}
N -1600 -250 -1600 -230 {lab=cq}
N -1640 -200 -1640 -250 {lab=cq}
N -1600 -200 -1540 -200 {lab=vss}
N -1600 -170 -1600 -155 {lab=cm}
N -1600 -155 -1600 -140 {lab=cm}
N -1640 -110 -1640 -155 {lab=cm}
N -1640 -155 -1600 -155 {lab=cm}
N -1600 -110 -1600 -80 {lab=vss}
N -1600 -80 -1600 -40 {lab=vss}
N -1400 -190 -1400 -40 {lab=vss}
N -1150 -220 -1150 -190 {lab=vss}
N -1150 -190 -1150 -40 {lab=vss}
N -1600 -40 -1400 -40 {lab=vss}
N -1400 -40 -1150 -40 {lab=vss}
N -1150 -40 -1090 -40 {lab=vss}
T {Replica bias loop} -8400 -540 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -8380 -300 0 1 {name=MPM1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -8400 -300 0 0 {name=l601 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -8020 -300 0 0 {name=MPM2 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {six times the PTAT current into the tail diode} -8060 -360 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -8000 -300 0 1 {name=l602 lab=vcc}
C {devices/lab_pin.sym} -8400 -120 0 0 {name=l603 lab=pm}
C {sg13g2_pr/npn13G2.sym} -8420 0 0 0 {name=QRT model=npn13G2 spiceprefix=X Nx=1}
T {copy of QREP, carries the PTAT input current} -8340 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -8340 0 0 1 {name=l604 lab=vss}
C {devices/lab_pin.sym} -8440 0 0 0 {name=l605 lab=vbr}
C {devices/lab_pin.sym} -8400 60 0 0 {name=l606 lab=ert}
C {sg13g2_pr/rppd.sym} -8400 120 0 0 {name=RRT w=1e-06 l=3.146e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -8020 0 0 0 {name=MTD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail mirror diode} -7940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -7760 -250 2 0 {name=CTG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {kicks the tail gates up with the rail, so OOK cuts the follower from the first nanosecond} -7740 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -7700 -150 0 1 {name=l607 lab=tg}
N -8400 -400 -8400 -330 {lab=vccr}
N -8000 -400 -8000 -330 {lab=vccr}
N -8360 -300 -8200 -300 {lab=pm}
N -8200 -300 -8040 -300 {lab=pm}
N -8200 -300 -8200 -200 {lab=pm}
N -8200 -200 -8400 -200 {lab=pm}
N -8400 -270 -8400 -200 {lab=pm}
N -8400 -200 -8400 -120 {lab=pm}
N -8400 -120 -8400 -30 {lab=pm}
N -8400 0 -8340 0 {lab=vss}
N -8400 30 -8400 60 {lab=ert}
N -8400 60 -8400 90 {lab=ert}
N -8400 150 -8400 460 {lab=vss}
N -8000 -270 -8000 -150 {lab=tg}
N -8000 -150 -8000 -60 {lab=tg}
N -8000 -60 -8000 -30 {lab=tg}
N -8040 0 -8040 -60 {lab=tg}
N -8040 -60 -8000 -60 {lab=tg}
N -8000 0 -8000 30 {lab=vss}
N -8000 30 -8000 460 {lab=vss}
N -7760 -280 -7760 -400 {lab=vccr}
N -7760 -220 -7760 -150 {lab=tg}
N -8000 -150 -7760 -150 {lab=tg}
N -7760 -150 -7700 -150 {lab=tg}
C {sg13g2_pr/rppd.sym} -6900 -300 0 0 {name=RI w=1e-06 l=1.92e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kohm, h reaches its level within the hold time at wake} -6740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -7020 -250 2 0 {name=CH model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
T {Return CH to vccr, sized so a step on vccr moves h by the amount the loop would settle to.} -7040 -330 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -7100 -150 0 0 {name=l611 lab=h}
C {sg13g2_pr/rppd.sym} -6700 -100 0 0 {name=RZ w=1e-06 l=1e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling resistor, moves the Miller zero into the left half-plane} -6560 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -6700 -55 0 0 {name=l612 lab=hz}
C {sg13g2_pr/cap_cmim.sym} -6700 -10 0 0 {name=CC model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
T {Miller compensation of the bias loop} -6590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -6880 50 0 1 {name=QI model=npn13G2 spiceprefix=X Nx=1}
T {inverting gain stage closes the bias loop} -6840 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -6960 50 0 0 {name=l613 lab=vss}
C {devices/lab_pin.sym} -6900 115 0 0 {name=l614 lab=ei}
C {sg13g2_pr/rppd.sym} -6900 180 0 0 {name=REI w=1e-06 l=3.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
N -6900 -400 -6900 -330 {lab=vccr}
N -6900 -270 -6900 -180 {lab=h}
N -6900 -180 -6900 -150 {lab=h}
N -6900 -150 -6900 20 {lab=h}
N -7020 -280 -7020 -400 {lab=vccr}
N -7020 -220 -7020 -150 {lab=h}
N -6900 -150 -7020 -150 {lab=h}
N -7020 -150 -7100 -150 {lab=h}
N -6900 -180 -6700 -180 {lab=h}
N -6700 -180 -6700 -130 {lab=h}
N -6700 -70 -6700 -55 {lab=hz}
N -6700 -55 -6700 -40 {lab=hz}
N -6700 20 -6700 50 {lab=ibias}
N -6900 50 -6960 50 {lab=vss}
N -6900 80 -6900 115 {lab=ei}
N -6900 115 -6900 150 {lab=ei}
N -6900 210 -6900 460 {lab=vss}
N -6860 50 -6700 50 {lab=ibias}
N -6700 50 -6200 50 {lab=ibias}
N -6200 50 -6100 50 {lab=ibias}
C {sg13g2_pr/npn13G2.sym} -6180 200 0 1 {name=QREP model=npn13G2 spiceprefix=X Nx=1}
T {PTAT replica of the lower device} -6140 215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -6260 200 0 0 {name=l621 lab=vss}
C {devices/lab_pin.sym} -6200 265 0 0 {name=l622 lab=erep}
C {sg13g2_pr/rppd.sym} -6200 330 0 0 {name=RREP w=1e-06 l=3.146e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops the density offset and the ballast, both PTAT} -6060 340 0 0 0.2 0.2 {}
N -6200 170 -6200 50 {lab=ibias}
N -6200 200 -6260 200 {lab=vss}
N -6200 230 -6200 265 {lab=erep}
N -6200 265 -6200 300 {lab=erep}
N -6200 360 -6200 460 {lab=vss}
C {sg13g2_pr/rppd.sym} -5500 -300 0 0 {name=RCR w=1e-06 l=4.9e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica collector off the switched rail, at about the QF collector-emitter voltage so both heat alike} -5360 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -5500 -120 0 0 {name=l631 lab=cfr}
C {sg13g2_pr/npn13G2.sym} -5480 50 0 1 {name=QFR model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -5560 50 0 0 {name=l632 lab=vss}
C {sg13g2_pr/rppd.sym} -5500 260 0 0 {name=RPDR w=1e-06 l=6.56e-06 model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_wire.sym} -5830 200 0 0 {name=l633 lab=vbr}
C {devices/lab_wire.sym} -5070 -120 0 0 {name=l634 lab=n3r}
N -5500 -400 -5500 -330 {lab=vccr}
N -5500 -270 -5500 -120 {lab=cfr}
N -5500 -120 -5500 20 {lab=cfr}
N -5500 50 -5560 50 {lab=vss}
N -5500 80 -5500 200 {lab=vbr}
N -5500 200 -5500 230 {lab=vbr}
N -5500 290 -5500 460 {lab=vss}
N -5500 200 -5830 200 {lab=vbr}
N -5830 200 -6160 200 {lab=vbr}
N -4700 -120 -4840 -120 {lab=n3r}
N -4840 -120 -5070 -120 {lab=n3r}
N -5070 -120 -5300 -120 {lab=n3r}
N -5300 -120 -5300 50 {lab=n3r}
N -5300 50 -5460 50 {lab=n3r}
C {sg13g2_pr/rppd.sym} -4700 -300 0 0 {name=RLR w=1e-06 l=5.92e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
T {scaled copy of the on-state buffer} -4540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -4680 50 0 1 {name=QGR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -4760 50 0 0 {name=l641 lab=vss}
C {devices/lab_pin.sym} -4700 150 0 1 {name=l642 lab=gdr}
C {sg13g2_pr/sg13_hv_nmos.sym} -4680 250 0 1 {name=MGR l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -4660 250 0 1 {name=l643 lab=h}
C {sg13g2_pr/sg13_hv_nmos.sym} -4820 -90 0 1 {name=MN3R l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -4800 -90 0 1 {name=l644 lab=en_b}
C {devices/lab_wire.sym} -4330 50 0 0 {name=l645 lab=gb}
N -4700 -400 -4700 -330 {lab=vccr}
N -4700 -270 -4700 -120 {lab=n3r}
N -4700 -120 -4700 20 {lab=n3r}
N -4700 50 -4760 50 {lab=vss}
N -4700 80 -4700 150 {lab=gdr}
N -4700 150 -4700 220 {lab=gdr}
N -4700 250 -4700 280 {lab=vss}
N -4700 280 -4700 460 {lab=vss}
N -4840 -90 -4840 -60 {lab=vss}
N -4840 -60 -4840 460 {lab=vss}
N -4660 50 -4330 50 {lab=gb}
N -4330 50 -4050 50 {lab=gb}
N -4050 50 -3900 50 {lab=gb}
N -3900 50 -3800 50 {lab=gb}
N -3800 50 -2940 50 {lab=gb}
C {sg13g2_pr/rppd.sym} -3900 -100 0 0 {name=RGB w=1e-06 l=3.068e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -3880 150 0 1 {name=QGB model=npn13G2 spiceprefix=X Nx=1}
T {own 1.85 VBE reference, so OOK never moves the loop devices and MG stays saturated} -3780 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -3960 150 0 0 {name=l651 lab=vss}
C {sg13g2_pr/rppd.sym} -3800 80 0 0 {name=RGB1 w=1e-06 l=2.6e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -3800 150 0 1 {name=l652 lab=gbm}
C {sg13g2_pr/rppd.sym} -3800 210 0 0 {name=RGB2 w=1e-06 l=3.068e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -4050 -100 2 0 {name=CGB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {Return CGB to vccr, not vss, so gb comes up with the rail and the cascodes work from the first nanosecond.} -4080 -40 0 1 0.2 0.2 {}
N -3900 -400 -3900 -130 {lab=vccr}
N -3900 -70 -3900 50 {lab=gb}
N -3900 50 -3900 120 {lab=gb}
N -3900 150 -3960 150 {lab=vss}
N -3900 180 -3900 460 {lab=vss}
N -3800 110 -3800 150 {lab=gbm}
N -3800 150 -3800 180 {lab=gbm}
N -3860 150 -3800 150 {lab=gbm}
N -3800 240 -3800 460 {lab=vss}
N -4050 -130 -4050 -400 {lab=vccr}
N -4050 -70 -4050 50 {lab=gb}
C {sg13g2_pr/rppd.sym} -2900 -300 0 0 {name=RL w=1e-06 l=5.92e-06 model=rppd body=vss spiceprefix=X b=0 m=8}
T {keeps the n3 time constant near 7 ps} -2740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -2920 50 0 0 {name=QG model=npn13G2 spiceprefix=X Nx=4}
T {cascode hides the MG drain capacitance from n3} -2800 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -2840 50 0 1 {name=l661 lab=vss}
C {devices/lab_wire.sym} -2200 0 0 0 {name=l662 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} -2520 30 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the follower off when en is low} -2420 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -2540 30 0 0 {name=l663 lab=en_b}
C {devices/lab_wire.sym} -2970 150 0 0 {name=l664 lab=gd}
C {sg13g2_pr/sg13_hv_nmos.sym} -2920 250 0 0 {name=MG l=0.45u w=97.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {loop-controlled pull-down, 8 MGR, trimmed 1.5% for the QG/QGR density offset} -2480 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -2940 250 0 0 {name=l665 lab=h}
C {sg13g2_pr/sg13_hv_nmos.sym} -3060 180 0 0 {name=MGS l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Pull n3 low through QG for about 3 ns after en rises, so no stack turns on before the replica loop has settled.} -3100 260 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -3080 180 0 0 {name=l666 lab=en_hold}
C {sg13g2_pr/npn13G2.sym} -1720 200 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=6}
T {sources the base charge of both sides below the knee current} -1600 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1640 200 0 1 {name=l671 lab=vss}
C {sg13g2_pr/rppd.sym} -1700 360 0 0 {name=RPD w=1e-06 l=6.56e-06 model=rppd body=vss spiceprefix=X b=0 m=6}
T {sinks the base charge on the falling edge, 3 RPDR} -1560 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -2840 -400 0 1 {name=l672 lab=vccr}
C {devices/lab_pin.sym} -8480 460 0 0 {name=l673 lab=vss}
N -2900 -400 -2900 -330 {lab=vccr}
N -2900 -270 -2900 0 {lab=n3}
N -2900 0 -2900 20 {lab=n3}
N -2900 0 -2500 0 {lab=n3}
N -2500 0 -2200 0 {lab=n3}
N -2200 0 -1900 0 {lab=n3}
N -1900 0 -1900 200 {lab=n3}
N -1900 200 -1740 200 {lab=n3}
N -2900 50 -2840 50 {lab=vss}
N -2500 30 -2500 60 {lab=vss}
N -2500 60 -2500 460 {lab=vss}
N -2900 80 -2900 150 {lab=gd}
N -2900 150 -2900 220 {lab=gd}
N -2900 150 -2970 150 {lab=gd}
N -2970 150 -3040 150 {lab=gd}
N -2900 250 -2900 280 {lab=vss}
N -2900 280 -2900 460 {lab=vss}
N -3040 180 -3040 210 {lab=vss}
N -3040 210 -3040 460 {lab=vss}
N -1700 200 -1640 200 {lab=vss}
N -1700 230 -1700 300 {lab=vb}
N -1700 300 -1700 330 {lab=vb}
N -1700 300 -1500 300 {lab=vb}
N -1700 390 -1700 460 {lab=vss}
N -8480 460 -8400 460 {lab=vss}
N -8400 460 -8000 460 {lab=vss}
N -8000 460 -6900 460 {lab=vss}
N -6900 460 -6200 460 {lab=vss}
N -6200 460 -5500 460 {lab=vss}
N -5500 460 -4840 460 {lab=vss}
N -4840 460 -4700 460 {lab=vss}
N -4700 460 -3900 460 {lab=vss}
N -3900 460 -3800 460 {lab=vss}
N -3800 460 -3040 460 {lab=vss}
N -3040 460 -2900 460 {lab=vss}
N -2900 460 -2500 460 {lab=vss}
N -2500 460 -1700 460 {lab=vss}
N -8400 -400 -8000 -400 {lab=vccr}
N -8000 -400 -7760 -400 {lab=vccr}
N -7760 -400 -7020 -400 {lab=vccr}
N -7020 -400 -6900 -400 {lab=vccr}
N -6900 -400 -5500 -400 {lab=vccr}
N -5500 -400 -4700 -400 {lab=vccr}
N -4700 -400 -4050 -400 {lab=vccr}
N -4050 -400 -3900 -400 {lab=vccr}
N -3900 -400 -2900 -400 {lab=vccr}
N -2900 -400 -2840 -400 {lab=vccr}
T {Enable inverters} -2500 1840 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 2000 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {first of three tapered inverters, small load on the level shifter} -2400 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2400 2100 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -2200 2050 0 0 {name=l701 lab=en_n1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2000 2000 0 0 {name=MPI2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {taper of four} -2000 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2000 2100 0 0 {name=MNI2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -1800 2050 0 0 {name=l702 lab=en_p2}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 2000 0 0 {name=MPI3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {turns the headers off within half a nanosecond into about 1.3 pF of gates} -1600 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 2100 0 0 {name=MNI3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Keep this NMOS weak, so the headers turn on over about a nanosecond and the rail inrush stays under the on current.} -1600 2180 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -1400 2050 0 0 {name=l703 lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 2000 0 0 {name=MPD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Drive the divider bottoms from en_b, so they open only after the headers are off.} -1100 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 2100 0 0 {name=MND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -940 2050 0 1 {name=l704 lab=en_d}
C {devices/lab_pin.sym} -2460 1940 0 0 {name=l705 lab=vcc}
C {devices/lab_pin.sym} -2460 2160 0 0 {name=l706 lab=vss}
N -2460 1940 -2380 1940 {lab=vcc}
N -2380 1940 -1980 1940 {lab=vcc}
N -1980 1940 -1580 1940 {lab=vcc}
N -1580 1940 -1080 1940 {lab=vcc}
N -2460 2160 -2380 2160 {lab=vss}
N -2380 2160 -1980 2160 {lab=vss}
N -1980 2160 -1580 2160 {lab=vss}
N -1580 2160 -1080 2160 {lab=vss}
N -2380 1940 -2380 1970 {lab=vcc}
N -2380 1970 -2380 2000 {lab=vcc}
N -2380 2030 -2380 2050 {lab=en_n1}
N -2380 2050 -2380 2070 {lab=en_n1}
N -2420 2000 -2420 2050 {lab=en}
N -2420 2050 -2420 2100 {lab=en}
N -2500 2050 -2420 2050 {lab=en}
N -2380 2100 -2380 2130 {lab=vss}
N -2380 2130 -2380 2160 {lab=vss}
N -2380 2050 -2200 2050 {lab=en_n1}
N -2200 2050 -2020 2050 {lab=en_n1}
N -1980 1940 -1980 1970 {lab=vcc}
N -1980 1970 -1980 2000 {lab=vcc}
N -1980 2030 -1980 2050 {lab=en_p2}
N -1980 2050 -1980 2070 {lab=en_p2}
N -2020 2000 -2020 2050 {lab=en_n1}
N -2020 2050 -2020 2100 {lab=en_n1}
N -1980 2100 -1980 2130 {lab=vss}
N -1980 2130 -1980 2160 {lab=vss}
N -1980 2050 -1800 2050 {lab=en_p2}
N -1800 2050 -1620 2050 {lab=en_p2}
N -1580 1940 -1580 1970 {lab=vcc}
N -1580 1970 -1580 2000 {lab=vcc}
N -1580 2030 -1580 2050 {lab=en_b}
N -1580 2050 -1580 2070 {lab=en_b}
N -1620 2000 -1620 2050 {lab=en_p2}
N -1620 2050 -1620 2100 {lab=en_p2}
N -1580 2100 -1580 2130 {lab=vss}
N -1580 2130 -1580 2160 {lab=vss}
N -1580 2050 -1400 2050 {lab=en_b}
N -1400 2050 -1120 2050 {lab=en_b}
N -1080 1940 -1080 1970 {lab=vcc}
N -1080 1970 -1080 2000 {lab=vcc}
N -1080 2030 -1080 2050 {lab=en_d}
N -1080 2050 -1080 2070 {lab=en_d}
N -1120 2000 -1120 2050 {lab=en_b}
N -1120 2050 -1120 2100 {lab=en_b}
N -1080 2100 -1080 2130 {lab=vss}
N -1080 2130 -1080 2160 {lab=vss}
N -1080 2050 -940 2050 {lab=en_d}
C {devices/lab_pin.sym} -2300 2360 0 0 {name=l711 lab=en_b}
C {sg13g2_pr/rppd.sym} -2300 2420 0 1 {name=RDL w=1e-06 l=6e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
T {hold delay, about 3 ns with CDL} -2440 2420 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2300 2500 0 0 {name=CDL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} -2150 2450 0 0 {name=l712 lab=en_bl}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 2400 0 0 {name=MPS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two inverters square up the delayed edge} -1900 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 2500 0 0 {name=MNS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -1700 2450 0 0 {name=l713 lab=en_s1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 2400 0 0 {name=MPS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 2500 0 0 {name=MNS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1340 2450 0 1 {name=l714 lab=en_hold}
C {devices/lab_pin.sym} -1960 2340 0 0 {name=l715 lab=vcc}
C {devices/lab_pin.sym} -2380 2560 0 0 {name=l716 lab=vss}
N -2300 2360 -2300 2390 {lab=en_b}
N -2300 2450 -2300 2470 {lab=en_bl}
N -2300 2530 -2300 2560 {lab=vss}
N -2300 2450 -2150 2450 {lab=en_bl}
N -2150 2450 -1920 2450 {lab=en_bl}
N -1960 2340 -1880 2340 {lab=vcc}
N -1880 2340 -1480 2340 {lab=vcc}
N -2380 2560 -2300 2560 {lab=vss}
N -2300 2560 -1880 2560 {lab=vss}
N -1880 2560 -1480 2560 {lab=vss}
N -1880 2340 -1880 2370 {lab=vcc}
N -1880 2370 -1880 2400 {lab=vcc}
N -1880 2430 -1880 2450 {lab=en_s1}
N -1880 2450 -1880 2470 {lab=en_s1}
N -1920 2400 -1920 2450 {lab=en_bl}
N -1920 2450 -1920 2500 {lab=en_bl}
N -1880 2500 -1880 2530 {lab=vss}
N -1880 2530 -1880 2560 {lab=vss}
N -1880 2450 -1700 2450 {lab=en_s1}
N -1700 2450 -1520 2450 {lab=en_s1}
N -1480 2340 -1480 2370 {lab=vcc}
N -1480 2370 -1480 2400 {lab=vcc}
N -1480 2430 -1480 2450 {lab=en_hold}
N -1480 2450 -1480 2470 {lab=en_hold}
N -1520 2400 -1520 2450 {lab=en_s1}
N -1520 2450 -1520 2500 {lab=en_s1}
N -1480 2500 -1480 2530 {lab=vss}
N -1480 2530 -1480 2560 {lab=vss}
N -1480 2450 -1340 2450 {lab=en_hold}
T {Slow-off chain} -2500 2640 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2420 2800 0 0 {name=MSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {charges en_s within a nanosecond at wake-up} -2420 2705 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -2440 2800 0 0 {name=l801 lab=en_b}
C {devices/lab_wire.sym} -2330 2850 0 0 {name=l802 lab=en_s}
C {sg13g2_pr/rhigh.sym} -2260 2900 0 1 {name=RSD w=0.5e-06 l=92.5e-06 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {250 kohm: with CS, en_s falls to the inverter threshold about 40 ns after power-down begins} -2410 2905 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2120 2900 0 0 {name=CS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {about 100 fF} -2120 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 2800 0 0 {name=MSIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {first inverter of the slow-off enable} -1900 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 2900 0 0 {name=MSIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -1700 2850 0 0 {name=l803 lab=en_sb}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 2800 0 0 {name=MSIP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second and third inverters square up the slow edge, so MHB and MPH open within one gate delay of each other} -1500 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 2900 0 0 {name=MSIN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -1300 2850 0 0 {name=l804 lab=en_s2}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 2800 0 0 {name=MSIP3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {third inverter drives the 20 um gate of MPH} -1100 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 2900 0 0 {name=MSIN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -940 2850 0 1 {name=l805 lab=en_s3}
C {devices/lab_pin.sym} -2480 2740 0 0 {name=l806 lab=vcc}
C {devices/lab_pin.sym} -2340 2960 0 0 {name=l807 lab=vss}
N -2480 2740 -2400 2740 {lab=vcc}
N -2400 2740 -1880 2740 {lab=vcc}
N -1880 2740 -1480 2740 {lab=vcc}
N -1480 2740 -1080 2740 {lab=vcc}
N -2340 2960 -2260 2960 {lab=vss}
N -2260 2960 -2120 2960 {lab=vss}
N -2120 2960 -1880 2960 {lab=vss}
N -1880 2960 -1480 2960 {lab=vss}
N -1480 2960 -1080 2960 {lab=vss}
N -2400 2740 -2400 2770 {lab=vcc}
N -2400 2770 -2400 2800 {lab=vcc}
N -2400 2830 -2400 2850 {lab=en_s}
N -2400 2850 -2330 2850 {lab=en_s}
N -2330 2850 -2260 2850 {lab=en_s}
N -2260 2850 -2120 2850 {lab=en_s}
N -2120 2850 -1920 2850 {lab=en_s}
N -2260 2850 -2260 2870 {lab=en_s}
N -2260 2930 -2260 2960 {lab=vss}
N -2120 2850 -2120 2870 {lab=en_s}
N -2120 2930 -2120 2960 {lab=vss}
N -1880 2740 -1880 2770 {lab=vcc}
N -1880 2770 -1880 2800 {lab=vcc}
N -1880 2830 -1880 2850 {lab=en_sb}
N -1880 2850 -1880 2870 {lab=en_sb}
N -1920 2800 -1920 2850 {lab=en_s}
N -1920 2850 -1920 2900 {lab=en_s}
N -1880 2900 -1880 2930 {lab=vss}
N -1880 2930 -1880 2960 {lab=vss}
N -1880 2850 -1700 2850 {lab=en_sb}
N -1700 2850 -1520 2850 {lab=en_sb}
N -1480 2740 -1480 2770 {lab=vcc}
N -1480 2770 -1480 2800 {lab=vcc}
N -1480 2830 -1480 2850 {lab=en_s2}
N -1480 2850 -1480 2870 {lab=en_s2}
N -1520 2800 -1520 2850 {lab=en_sb}
N -1520 2850 -1520 2900 {lab=en_sb}
N -1480 2900 -1480 2930 {lab=vss}
N -1480 2930 -1480 2960 {lab=vss}
N -1480 2850 -1300 2850 {lab=en_s2}
N -1300 2850 -1120 2850 {lab=en_s2}
N -1080 2740 -1080 2770 {lab=vcc}
N -1080 2770 -1080 2800 {lab=vcc}
N -1080 2830 -1080 2850 {lab=en_s3}
N -1080 2850 -1080 2870 {lab=en_s3}
N -1120 2800 -1120 2850 {lab=en_s2}
N -1120 2850 -1120 2900 {lab=en_s2}
N -1080 2900 -1080 2930 {lab=vss}
N -1080 2930 -1080 2960 {lab=vss}
N -1080 2850 -940 2850 {lab=en_s3}
T {Power-down switches} -2500 3010 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2400 3200 0 0 {name=MSCD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Give every cascode and tail node a DC path while off, because floating nodes drift for tens of microseconds after power-down entry. The cascode-side switches take the delayed en_bl, so they close only once ubc has turned the cascodes off and cannot drain ub.} -2420 3080 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -2380 3140 0 1 {name=l901 lab=cdum}
C {devices/lab_pin.sym} -2420 3200 0 0 {name=l902 lab=en_bl}
C {sg13g2_pr/sg13_hv_nmos.sym} -2200 3200 0 0 {name=MSCU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -2180 3140 0 1 {name=l903 lab=cdu}
C {devices/lab_pin.sym} -2220 3200 0 0 {name=l904 lab=en_bl}
C {sg13g2_pr/sg13_hv_nmos.sym} -2000 3200 0 0 {name=MSCC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1980 3140 0 1 {name=l905 lab=ccas}
C {devices/lab_pin.sym} -2020 3200 0 0 {name=l906 lab=en_bl}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 3200 0 0 {name=MSDU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ties the replica diodes to the kept upper base in power-down, no current flows} -1800 3300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1780 3140 0 1 {name=l907 lab=du}
C {devices/lab_pin.sym} -1820 3200 0 0 {name=l908 lab=en_bl}
C {devices/lab_pin.sym} -1780 3200 0 1 {name=l909 lab=vss}
C {devices/lab_pin.sym} -1780 3260 0 1 {name=l910 lab=ub}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 3200 0 0 {name=MSUX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1580 3140 0 1 {name=l911 lab=ux}
C {devices/lab_pin.sym} -1620 3200 0 0 {name=l912 lab=en_bl}
C {devices/lab_pin.sym} -1580 3200 0 1 {name=l913 lab=vss}
C {devices/lab_pin.sym} -1580 3260 0 1 {name=l914 lab=ub}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 3200 0 0 {name=MSTA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1280 3140 0 1 {name=l915 lab=ta}
C {devices/lab_pin.sym} -1320 3200 0 0 {name=l916 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 3200 0 0 {name=MSTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 3140 0 1 {name=l917 lab=tb}
C {devices/lab_pin.sym} -1120 3200 0 0 {name=l918 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 3200 0 0 {name=MSGR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 3140 0 1 {name=l919 lab=gdr}
C {devices/lab_pin.sym} -920 3200 0 0 {name=l920 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 3200 0 0 {name=MSPM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 3140 0 1 {name=l921 lab=pm}
C {devices/lab_pin.sym} -720 3200 0 0 {name=l922 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 3200 0 0 {name=MSTG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 3140 0 1 {name=l923 lab=tg}
C {devices/lab_pin.sym} -520 3200 0 0 {name=l924 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 3200 0 0 {name=MSUC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {turns the cascodes off within a nanosecond of power-down entry} -300 3300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 3140 0 1 {name=l925 lab=ubc}
C {devices/lab_pin.sym} -320 3200 0 0 {name=l926 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 3200 0 0 {name=MIB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Hold ibias low while off, so QI starts from cut-off and cannot pull h to ground at wake.} 0 3190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 3140 0 1 {name=l927 lab=ibias}
C {devices/lab_pin.sym} -120 3200 0 0 {name=l928 lab=en_b}
C {devices/lab_pin.sym} -2460 3280 0 0 {name=l929 lab=vss}
N -2380 3170 -2380 3140 {lab=cdum}
N -2380 3200 -2380 3230 {lab=vss}
N -2380 3230 -2380 3280 {lab=vss}
N -2180 3170 -2180 3140 {lab=cdu}
N -2180 3200 -2180 3230 {lab=vss}
N -2180 3230 -2180 3280 {lab=vss}
N -1980 3170 -1980 3140 {lab=ccas}
N -1980 3200 -1980 3230 {lab=vss}
N -1980 3230 -1980 3280 {lab=vss}
N -1780 3170 -1780 3140 {lab=du}
N -1780 3230 -1780 3260 {lab=ub}
N -1580 3170 -1580 3140 {lab=ux}
N -1580 3230 -1580 3260 {lab=ub}
N -1280 3170 -1280 3140 {lab=ta}
N -1280 3200 -1280 3230 {lab=vss}
N -1280 3230 -1280 3280 {lab=vss}
N -1080 3170 -1080 3140 {lab=tb}
N -1080 3200 -1080 3230 {lab=vss}
N -1080 3230 -1080 3280 {lab=vss}
N -880 3170 -880 3140 {lab=gdr}
N -880 3200 -880 3230 {lab=vss}
N -880 3230 -880 3280 {lab=vss}
N -680 3170 -680 3140 {lab=pm}
N -680 3200 -680 3230 {lab=vss}
N -680 3230 -680 3280 {lab=vss}
N -480 3170 -480 3140 {lab=tg}
N -480 3200 -480 3230 {lab=vss}
N -480 3230 -480 3280 {lab=vss}
N -280 3170 -280 3140 {lab=ubc}
N -280 3200 -280 3230 {lab=vss}
N -280 3230 -280 3280 {lab=vss}
N -80 3170 -80 3140 {lab=ibias}
N -80 3200 -80 3230 {lab=vss}
N -80 3230 -80 3280 {lab=vss}
N -2460 3280 -2380 3280 {lab=vss}
N -2380 3280 -2180 3280 {lab=vss}
N -2180 3280 -1980 3280 {lab=vss}
N -1980 3280 -1280 3280 {lab=vss}
N -1280 3280 -1080 3280 {lab=vss}
N -1080 3280 -880 3280 {lab=vss}
N -880 3280 -680 3280 {lab=vss}
N -680 3280 -480 3280 {lab=vss}
N -480 3280 -280 3280 {lab=vss}
N -280 3280 -80 3280 {lab=vss}
