v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -2200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -2180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -2160 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -2140 0 0 {name=p4 lab=ibias}
C {opin.sym} -300 -2120 0 0 {name=p5 lab=vcmr}
C {opin.sym} -300 -2100 0 0 {name=p6 lab=ready}
C {opin.sym} -300 -2080 0 0 {name=p7 lab=ibf1}
C {opin.sym} -300 -2060 0 0 {name=p8 lab=ibf2}
C {opin.sym} -300 -2040 0 0 {name=p9 lab=ibb1}
C {opin.sym} -300 -2020 0 0 {name=p10 lab=ibb2}
C {opin.sym} -300 -2000 0 0 {name=p11 lab=ibb3}
C {opin.sym} -300 -1980 0 0 {name=p12 lab=ibvcm}
C {opin.sym} -300 -1960 0 0 {name=p13 lab=ibcmp}
C {ipin.sym} -300 -1940 0 0 {name=p14 lab=cal}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {en inverter} 45 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {inverter, minimum} 45 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN0 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
T {l 2 um, 10 uA at 0.15 V overdrive} 245 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 100 0 0 {name=MNPD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 70 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 330 100 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 370 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 370 100 0 1 {name=l16 lab=vss}
T {power-down clamp} 395 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l17 lab=vbp1}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=vss}
T {copy for the pfet mirror} 545 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 100 0 0 {name=MN2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 70 0 1 {name=l21 lab=vbpc}
C {lab_pin.sym} 630 100 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 670 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 670 100 0 1 {name=l24 lab=vss}
T {quarter copy, cascode bias} 695 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN3 L=2 W=0.9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l25 lab=rdet}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=vss}
T {0.9 of the quarter replica} 845 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPR1 L=2 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l29 lab=pr1}
C {lab_pin.sym} 480 -200 0 0 {name=l30 lab=vbp1}
C {lab_pin.sym} 520 -230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l32 lab=vdd}
T {two units of MPO0, w/l 2} 545 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPRC L=0.5 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l33 lab=vbp1}
C {lab_pin.sym} 480 -100 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 520 -130 0 1 {name=l35 lab=pr1}
C {lab_pin.sym} 520 -100 0 1 {name=l36 lab=vdd}
T {two units of MPC0} 545 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -200 0 0 {name=MPB L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -170 0 1 {name=l37 lab=vbpc}
C {lab_pin.sym} 630 -200 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 670 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 670 -200 0 1 {name=l40 lab=vdd}
T {w/l 1/4 at 2.5 uA: two overdrives} 695 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPU1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l41 lab=vbp1}
C {lab_pin.sym} 780 -300 0 0 {name=l42 lab=en}
C {lab_pin.sym} 820 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l44 lab=vdd}
T {power-down pull-ups} 845 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=MPU2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -270 0 1 {name=l45 lab=vbpc}
C {lab_pin.sym} 930 -300 0 0 {name=l46 lab=en}
C {lab_pin.sym} 970 -330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 970 -300 0 1 {name=l48 lab=vdd}
T {as MPU1} 995 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MPO0 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l49 lab=po0}
C {lab_pin.sym} 1080 -200 0 0 {name=l50 lab=vbp1}
C {lab_pin.sym} 1120 -230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 -200 0 1 {name=l52 lab=vdd}
T {5 uA out, half of MPR1} 1145 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MPC0 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l53 lab=ibf1}
C {lab_pin.sym} 1080 -100 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 1120 -130 0 1 {name=l55 lab=po0}
C {lab_pin.sym} 1120 -100 0 1 {name=l56 lab=vdd}
T {cascode, short for headroom} 1145 -110 0 0 0.2 0.2 {}
C {capa.sym} 1200 -50 0 0 {name=Cw_po0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 -80 0 1 {name=l57 lab=po0}
C {lab_pin.sym} 1200 -20 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -200 0 0 {name=MPO1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -170 0 1 {name=l59 lab=po1}
C {lab_pin.sym} 1330 -200 0 0 {name=l60 lab=vbp1}
C {lab_pin.sym} 1370 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1370 -200 0 1 {name=l62 lab=vdd}
T {as MPO0} 1395 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -100 0 0 {name=MPC1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -70 0 1 {name=l63 lab=ibf2}
C {lab_pin.sym} 1330 -100 0 0 {name=l64 lab=vbpc}
C {lab_pin.sym} 1370 -130 0 1 {name=l65 lab=po1}
C {lab_pin.sym} 1370 -100 0 1 {name=l66 lab=vdd}
T {as MPC0} 1395 -110 0 0 0.2 0.2 {}
C {capa.sym} 1450 -50 0 0 {name=Cw_po1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1450 -80 0 1 {name=l67 lab=po1}
C {lab_pin.sym} 1450 -20 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPO2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l69 lab=po2}
C {lab_pin.sym} 1580 -200 0 0 {name=l70 lab=vbp1}
C {lab_pin.sym} 1620 -230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 -200 0 1 {name=l72 lab=vdd}
T {as MPO0} 1645 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPC2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l73 lab=ibb1}
C {lab_pin.sym} 1580 -100 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 1620 -130 0 1 {name=l75 lab=po2}
C {lab_pin.sym} 1620 -100 0 1 {name=l76 lab=vdd}
T {as MPC0} 1645 -110 0 0 0.2 0.2 {}
C {capa.sym} 1700 -50 0 0 {name=Cw_po2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 -80 0 1 {name=l77 lab=po2}
C {lab_pin.sym} 1700 -20 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -200 0 0 {name=MPO3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -170 0 1 {name=l79 lab=po3}
C {lab_pin.sym} 1830 -200 0 0 {name=l80 lab=vbp1}
C {lab_pin.sym} 1870 -230 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1870 -200 0 1 {name=l82 lab=vdd}
T {as MPO0} 1895 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -100 0 0 {name=MPC3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -70 0 1 {name=l83 lab=ibb2}
C {lab_pin.sym} 1830 -100 0 0 {name=l84 lab=vbpc}
C {lab_pin.sym} 1870 -130 0 1 {name=l85 lab=po3}
C {lab_pin.sym} 1870 -100 0 1 {name=l86 lab=vdd}
T {as MPC0} 1895 -110 0 0 0.2 0.2 {}
C {capa.sym} 1950 -50 0 0 {name=Cw_po3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1950 -80 0 1 {name=l87 lab=po3}
C {lab_pin.sym} 1950 -20 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPO4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 1 {name=l89 lab=po4}
C {lab_pin.sym} 2080 -200 0 0 {name=l90 lab=vbp1}
C {lab_pin.sym} 2120 -230 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2120 -200 0 1 {name=l92 lab=vdd}
T {as MPO0} 2145 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MPC4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 1 {name=l93 lab=ibb3}
C {lab_pin.sym} 2080 -100 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 2120 -130 0 1 {name=l95 lab=ps4}
C {lab_pin.sym} 2120 -100 0 1 {name=l96 lab=vdd}
T {as MPC0} 2145 -110 0 0 0.2 0.2 {}
C {capa.sym} 2200 -50 0 0 {name=Cw_po4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -80 0 1 {name=l97 lab=po4}
C {lab_pin.sym} 2200 -20 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MPS4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l300 lab=ps4}
C {lab_pin.sym} 2080 -500 0 0 {name=l301 lab=cal}
C {lab_pin.sym} 2120 -530 0 1 {name=l302 lab=po4}
C {lab_pin.sym} 2120 -500 0 1 {name=l303 lab=vdd}
T {vlp buffer off while calibrating} 2145 -510 0 0 0.2 0.2 {}
C {capa.sym} 2200 -450 0 0 {name=Cw_ps4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -480 0 1 {name=l304 lab=ps4}
C {lab_pin.sym} 2200 -420 0 1 {name=l305 lab=vss}
C {capa.sym} 2300 -450 0 0 {name=Cw_cal m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 -480 0 1 {name=l306 lab=cal}
C {lab_pin.sym} 2300 -420 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -200 0 0 {name=MPO5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -170 0 1 {name=l99 lab=po5}
C {lab_pin.sym} 2330 -200 0 0 {name=l100 lab=vbp1}
C {lab_pin.sym} 2370 -230 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2370 -200 0 1 {name=l102 lab=vdd}
T {as MPO0} 2395 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -100 0 0 {name=MPC5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -70 0 1 {name=l103 lab=ibvcm}
C {lab_pin.sym} 2330 -100 0 0 {name=l104 lab=vbpc}
C {lab_pin.sym} 2370 -130 0 1 {name=l105 lab=po5}
C {lab_pin.sym} 2370 -100 0 1 {name=l106 lab=vdd}
T {as MPC0} 2395 -110 0 0 0.2 0.2 {}
C {capa.sym} 2450 -50 0 0 {name=Cw_po5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2450 -80 0 1 {name=l107 lab=po5}
C {lab_pin.sym} 2450 -20 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MPO6 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 1 {name=l109 lab=po6}
C {lab_pin.sym} 2580 -200 0 0 {name=l110 lab=vbp1}
C {lab_pin.sym} 2620 -230 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2620 -200 0 1 {name=l112 lab=vdd}
T {as MPO0} 2645 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MPC6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 1 {name=l113 lab=ibcmp}
C {lab_pin.sym} 2580 -100 0 0 {name=l114 lab=vbpc}
C {lab_pin.sym} 2620 -130 0 1 {name=l115 lab=po6}
C {lab_pin.sym} 2620 -100 0 1 {name=l116 lab=vdd}
T {as MPC0} 2645 -110 0 0 0.2 0.2 {}
C {capa.sym} 2700 -50 0 0 {name=Cw_po6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 -80 0 1 {name=l117 lab=po6}
C {lab_pin.sym} 2700 -20 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -200 0 0 {name=MPO7 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -170 0 1 {name=l119 lab=po7}
C {lab_pin.sym} 2830 -200 0 0 {name=l120 lab=vbp1}
C {lab_pin.sym} 2870 -230 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2870 -200 0 1 {name=l122 lab=vdd}
T {quarter replica for ready} 2895 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -100 0 0 {name=MPC7 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -70 0 1 {name=l123 lab=rdet}
C {lab_pin.sym} 2830 -100 0 0 {name=l124 lab=vbpc}
C {lab_pin.sym} 2870 -130 0 1 {name=l125 lab=po7}
C {lab_pin.sym} 2870 -100 0 1 {name=l126 lab=vdd}
T {cascode, short for headroom} 2895 -110 0 0 0.2 0.2 {}
C {capa.sym} 2950 -50 0 0 {name=Cw_po7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2950 -80 0 1 {name=l127 lab=po7}
C {lab_pin.sym} 2950 -20 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MRD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l129 lab=rdet}
C {lab_pin.sym} 980 200 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 1020 230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l132 lab=vss}
T {holds ready low in power-down} 1045 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MR1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l133 lab=rdb}
C {lab_pin.sym} 1180 200 0 0 {name=l134 lab=rdet}
C {lab_pin.sym} 1220 170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l136 lab=vdd}
T {current comparator output} 1245 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MR1N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l137 lab=rdb}
C {lab_pin.sym} 1180 300 0 0 {name=l138 lab=rdet}
C {lab_pin.sym} 1220 330 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l140 lab=vss}
T {minimum} 1245 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=RRD0 W=0.35 L=89.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 1 {name=l141 lab=rdb}
C {lab_pin.sym} 1300 430 0 1 {name=l142 lab=rd1}
C {lab_pin.sym} 1280 400 0 0 {name=l143 lab=vss}
T {ready delay, blocks settle first} 1325 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 400 0 0 {name=RRD1 W=0.35 L=89.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 370 0 1 {name=l144 lab=rd1}
C {lab_pin.sym} 1360 430 0 1 {name=l145 lab=rd2}
C {lab_pin.sym} 1340 400 0 0 {name=l146 lab=vss}
T {as RRD0} 1385 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 400 0 0 {name=RRD2 W=0.35 L=89.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 370 0 1 {name=l147 lab=rd2}
C {lab_pin.sym} 1420 430 0 1 {name=l148 lab=rd3}
C {lab_pin.sym} 1400 400 0 0 {name=l149 lab=vss}
T {as RRD0} 1445 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 400 0 0 {name=RRD3 W=0.35 L=89.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 370 0 1 {name=l150 lab=rd3}
C {lab_pin.sym} 1480 430 0 1 {name=l151 lab=rdl}
C {lab_pin.sym} 1460 400 0 0 {name=l152 lab=vss}
T {as RRD0} 1505 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CRD model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l153 lab=rdl}
C {lab_pin.sym} 1600 430 0 1 {name=l154 lab=vdd}
T {3 pF to vdd, tau 1 us: followers settle before the tank is released; no ready while vdd ramps} 1625 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MR2P L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l155 lab=ready}
C {lab_pin.sym} 1380 200 0 0 {name=l156 lab=rdl}
C {lab_pin.sym} 1420 170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1420 200 0 1 {name=l158 lab=vdd}
T {as MEP} 1445 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MR2N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l159 lab=ready}
C {lab_pin.sym} 1380 300 0 0 {name=l160 lab=rdl}
C {lab_pin.sym} 1420 330 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l162 lab=vss}
T {minimum} 1445 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RD0 W=0.35 L=89.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 200 530 0 1 {name=l164 lab=d1}
C {lab_pin.sym} 180 500 0 0 {name=l165 lab=vss}
T {90 kohm units, 5 uA divider} 225 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RD1 W=0.35 L=89.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 1 {name=l166 lab=d1}
C {lab_pin.sym} 300 530 0 1 {name=l167 lab=vcmr}
C {lab_pin.sym} 280 500 0 0 {name=l168 lab=vss}
T {as RRD0} 325 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=RD2 W=0.35 L=89.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 1 {name=l169 lab=vcmr}
C {lab_pin.sym} 400 530 0 1 {name=l170 lab=d2}
C {lab_pin.sym} 380 500 0 0 {name=l171 lab=vss}
T {as RRD0} 425 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=RD3 W=0.35 L=89.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 470 0 1 {name=l172 lab=d2}
C {lab_pin.sym} 500 530 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l174 lab=vss}
T {as RRD0} 525 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=CFP0 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1300 530 0 1 {name=l176 lab=vcmr}
T {balances 20 pF in rake_vcm} 1325 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=CFP1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1400 530 0 1 {name=l178 lab=vcmr}
T {as CFP0} 1425 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CFP2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1500 530 0 1 {name=l180 lab=vcmr}
T {as CFP0} 1525 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=CFP3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1600 530 0 1 {name=l182 lab=vcmr}
T {as CFP0} 1625 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=CFP4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1700 530 0 1 {name=l184 lab=vcmr}
T {as CFP0} 1725 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 500 0 0 {name=CFN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 470 0 1 {name=l185 lab=vcmr}
C {lab_pin.sym} 1900 530 0 1 {name=l186 lab=vss}
T {vcmr follows a supply ramp} 1925 490 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw_en m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 770 0 1 {name=l187 lab=en}
C {lab_pin.sym} 0 830 0 1 {name=l188 lab=vss}
C {capa.sym} 100 800 0 0 {name=Cw_enb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 770 0 1 {name=l189 lab=enb}
C {lab_pin.sym} 100 830 0 1 {name=l190 lab=vss}
C {capa.sym} 200 800 0 0 {name=Cw_ibias m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 770 0 1 {name=l191 lab=ibias}
C {lab_pin.sym} 200 830 0 1 {name=l192 lab=vss}
C {capa.sym} 300 800 0 0 {name=Cw_vbp1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 770 0 1 {name=l193 lab=vbp1}
C {lab_pin.sym} 300 830 0 1 {name=l194 lab=vss}
C {capa.sym} 400 800 0 0 {name=Cw_vbpc m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 770 0 1 {name=l195 lab=vbpc}
C {lab_pin.sym} 400 830 0 1 {name=l196 lab=vss}
C {capa.sym} 500 800 0 0 {name=Cw_pr1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 770 0 1 {name=l197 lab=pr1}
C {lab_pin.sym} 500 830 0 1 {name=l198 lab=vss}
C {capa.sym} 600 800 0 0 {name=Cw_rdet m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 770 0 1 {name=l199 lab=rdet}
C {lab_pin.sym} 600 830 0 1 {name=l200 lab=vss}
C {capa.sym} 700 800 0 0 {name=Cw_rdb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 770 0 1 {name=l201 lab=rdb}
C {lab_pin.sym} 700 830 0 1 {name=l202 lab=vss}
C {capa.sym} 800 800 0 0 {name=Cw_rd1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 770 0 1 {name=l203 lab=rd1}
C {lab_pin.sym} 800 830 0 1 {name=l204 lab=vss}
C {capa.sym} 900 800 0 0 {name=Cw_rd2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 770 0 1 {name=l205 lab=rd2}
C {lab_pin.sym} 900 830 0 1 {name=l206 lab=vss}
C {capa.sym} 1000 800 0 0 {name=Cw_rd3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 770 0 1 {name=l207 lab=rd3}
C {lab_pin.sym} 1000 830 0 1 {name=l208 lab=vss}
C {capa.sym} 1100 800 0 0 {name=Cw_rdl m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 770 0 1 {name=l209 lab=rdl}
C {lab_pin.sym} 1100 830 0 1 {name=l210 lab=vss}
C {capa.sym} 1200 800 0 0 {name=Cw_ready m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 770 0 1 {name=l211 lab=ready}
C {lab_pin.sym} 1200 830 0 1 {name=l212 lab=vss}
C {capa.sym} 1300 800 0 0 {name=Cw_d1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 770 0 1 {name=l213 lab=d1}
C {lab_pin.sym} 1300 830 0 1 {name=l214 lab=vss}
C {capa.sym} 1400 800 0 0 {name=Cw_d2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 770 0 1 {name=l215 lab=d2}
C {lab_pin.sym} 1400 830 0 1 {name=l216 lab=vss}
C {capa.sym} 1500 800 0 0 {name=Cw_ibf1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 770 0 1 {name=l217 lab=ibf1}
C {lab_pin.sym} 1500 830 0 1 {name=l218 lab=vss}
C {capa.sym} 1600 800 0 0 {name=Cw_ibf2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 770 0 1 {name=l219 lab=ibf2}
C {lab_pin.sym} 1600 830 0 1 {name=l220 lab=vss}
C {capa.sym} 1700 800 0 0 {name=Cw_ibb1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 770 0 1 {name=l221 lab=ibb1}
C {lab_pin.sym} 1700 830 0 1 {name=l222 lab=vss}
C {capa.sym} 1800 800 0 0 {name=Cw_ibb2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 770 0 1 {name=l223 lab=ibb2}
C {lab_pin.sym} 1800 830 0 1 {name=l224 lab=vss}
C {capa.sym} 1900 800 0 0 {name=Cw_ibb3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 770 0 1 {name=l225 lab=ibb3}
C {lab_pin.sym} 1900 830 0 1 {name=l226 lab=vss}
C {capa.sym} 2000 800 0 0 {name=Cw_ibvcm m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 770 0 1 {name=l227 lab=ibvcm}
C {lab_pin.sym} 2000 830 0 1 {name=l228 lab=vss}
C {capa.sym} 2100 800 0 0 {name=Cw_ibcmp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 770 0 1 {name=l229 lab=ibcmp}
C {lab_pin.sym} 2100 830 0 1 {name=l230 lab=vss}
C {capa.sym} 0 1000 0 0 {name=Cw_vcmr m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 970 0 1 {name=l231 lab=vcmr}
C {lab_pin.sym} 0 1030 0 1 {name=l232 lab=vss}
