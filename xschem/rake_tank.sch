v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -2200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -2180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -2160 0 0 {name=p3 lab=vin}
C {ipin.sym} -300 -2140 0 0 {name=p4 lab=clk}
C {ipin.sym} -300 -2120 0 0 {name=p5 lab=cal}
C {ipin.sym} -300 -2100 0 0 {name=p6 lab=ready}
C {iopin.sym} -300 -2080 0 0 {name=p7 lab=vcm}
C {iopin.sym} -300 -2060 0 0 {name=p8 lab=bp}
C {iopin.sym} -300 -2040 0 0 {name=p9 lab=c1}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=calb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {cal inverter} 45 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=calb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {inverter, minimum} 45 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MRP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=readyb}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ready}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vdd}
T {ready inverter} 245 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=readyb}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=ready}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=vss}
T {inverter, minimum} 245 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MGP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=clkn}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
T {nand of clk and cal} 445 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MGP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 30 0 1 {name=l21 lab=clkn}
C {lab_pin.sym} 530 0 0 0 {name=l22 lab=cal}
C {lab_pin.sym} 570 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 570 0 0 1 {name=l24 lab=vdd}
T {as MCP} 595 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MGN1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=clkn}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=g1}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=vss}
T {stacked pair, 2 um each} 445 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=MGN2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 70 0 1 {name=l29 lab=g1}
C {lab_pin.sym} 530 100 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 570 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 570 100 0 1 {name=l32 lab=vss}
T {as MGN1} 595 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MDP L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l33 lab=clkg}
C {lab_pin.sym} 730 0 0 0 {name=l34 lab=clkn}
C {lab_pin.sym} 770 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 770 0 0 1 {name=l36 lab=vdd}
T {driver, 100 ohm beside 28 kohm} 795 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=MDN L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l37 lab=clkg}
C {lab_pin.sym} 730 100 0 0 {name=l38 lab=clkn}
C {lab_pin.sym} 770 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 770 100 0 1 {name=l40 lab=vss}
T {driver pull-down} 795 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 0 0 0 {name=MAN L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 -30 0 1 {name=l41 lab=clkg}
C {lab_pin.sym} 930 0 0 0 {name=l42 lab=cal}
C {lab_pin.sym} 970 30 0 1 {name=l43 lab=ra}
C {lab_pin.sym} 970 0 0 1 {name=l44 lab=vss}
T {opens ra after calibration} 995 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MAP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l45 lab=clkg}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=calb}
C {lab_pin.sym} 1120 -30 0 1 {name=l47 lab=ra}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=vdd}
T {pfet half, twice the nfet} 1145 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RA0 W=1.41 L=29.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l49 lab=ra}
C {lab_pin.sym} 1300 30 0 1 {name=l50 lab=ra1}
C {lab_pin.sym} 1280 0 0 0 {name=l51 lab=vss}
T {ra 28.3 kohm, 4 units} 1325 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RA1 W=1.41 L=29.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l52 lab=ra1}
C {lab_pin.sym} 1400 30 0 1 {name=l53 lab=ra2}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=vss}
T {as RA0} 1425 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RA2 W=1.41 L=29.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l55 lab=ra2}
C {lab_pin.sym} 1500 30 0 1 {name=l56 lab=ra3}
C {lab_pin.sym} 1480 0 0 0 {name=l57 lab=vss}
T {as RA0} 1525 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RA3 W=1.41 L=29.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l58 lab=ra3}
C {lab_pin.sym} 1600 30 0 1 {name=l59 lab=att}
C {lab_pin.sym} 1580 0 0 0 {name=l60 lab=vss}
T {as RA0} 1625 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RB W=1.41 L=25.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l61 lab=att}
C {lab_pin.sym} 1800 30 0 1 {name=l62 lab=vcm}
C {lab_pin.sym} 1780 0 0 0 {name=l63 lab=vss}
T {rb 6.06 kohm sets 0.1745} 1825 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MVN L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l64 lab=vin}
C {lab_pin.sym} -20 300 0 0 {name=l65 lab=calb}
C {lab_pin.sym} 20 330 0 1 {name=l66 lab=sel}
C {lab_pin.sym} 20 300 0 1 {name=l67 lab=vss}
T {flat to 100 ohm over 200 mV} 45 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 300 0 0 {name=MVP L=0.35 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 330 0 1 {name=l68 lab=vin}
C {lab_pin.sym} 130 300 0 0 {name=l69 lab=cal}
C {lab_pin.sym} 170 270 0 1 {name=l70 lab=sel}
C {lab_pin.sym} 170 300 0 1 {name=l71 lab=vdd}
T {pfet flattens on-resistance} 195 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MKN L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l72 lab=att}
C {lab_pin.sym} 280 300 0 0 {name=l73 lab=cal}
C {lab_pin.sym} 320 330 0 1 {name=l74 lab=sel}
C {lab_pin.sym} 320 300 0 1 {name=l75 lab=vss}
T {same as the vin switch} 345 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 300 0 0 {name=MKP L=0.35 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l76 lab=att}
C {lab_pin.sym} 430 300 0 0 {name=l77 lab=calb}
C {lab_pin.sym} 470 270 0 1 {name=l78 lab=sel}
C {lab_pin.sym} 470 300 0 1 {name=l79 lab=vdd}
T {as MVP} 495 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 300 0 0 {name=R0 W=1.41 L=34.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 1 {name=l80 lab=sel}
C {lab_pin.sym} 700 330 0 1 {name=l81 lab=rs1}
C {lab_pin.sym} 680 300 0 0 {name=l82 lab=vss}
T {r 33.3 kohm, 4 units} 725 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R1 W=1.41 L=34.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 1 {name=l83 lab=rs1}
C {lab_pin.sym} 800 330 0 1 {name=l84 lab=rs2}
C {lab_pin.sym} 780 300 0 0 {name=l85 lab=vss}
T {as R0} 825 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R2 W=1.41 L=34.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l86 lab=rs2}
C {lab_pin.sym} 900 330 0 1 {name=l87 lab=rs3}
C {lab_pin.sym} 880 300 0 0 {name=l88 lab=vss}
T {as R0} 925 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R3 W=1.41 L=34.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 1 {name=l89 lab=rs3}
C {lab_pin.sym} 1000 330 0 1 {name=l90 lab=bp}
C {lab_pin.sym} 980 300 0 0 {name=l91 lab=vss}
T {as R0} 1025 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C0 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l92 lab=bp}
C {lab_pin.sym} 1200 330 0 1 {name=l93 lab=vss}
T {5 pF units} 1225 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l94 lab=bp}
C {lab_pin.sym} 1300 330 0 1 {name=l95 lab=vss}
T {as C0} 1325 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l96 lab=bp}
C {lab_pin.sym} 1400 330 0 1 {name=l97 lab=vss}
T {as C0} 1425 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l98 lab=bp}
C {lab_pin.sym} 1500 330 0 1 {name=l99 lab=vss}
T {as C0} 1525 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1700 300 0 0 {name=RLEAD W=1 L=12.5 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1700 270 0 1 {name=l100 lab=c1}
C {lab_pin.sym} 1700 330 0 1 {name=l101 lab=c1m}
C {lab_pin.sym} 1680 300 0 0 {name=l102 lab=vss}
T {lead for net phase, n diffusion to follow the blocks' lag over temperature} 1725 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=C10 model=cap_mim_m3_1 W=45.9 L=45.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l103 lab=c1m}
C {lab_pin.sym} 1900 330 0 1 {name=l104 lab=vss}
T {c1 12.7 pF, code 32 at tt} 1925 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C11 model=cap_mim_m3_1 W=45.9 L=45.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l105 lab=c1m}
C {lab_pin.sym} 2000 330 0 1 {name=l106 lab=vss}
T {as C10} 2025 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=C12 model=cap_mim_m3_1 W=45.9 L=45.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l107 lab=c1m}
C {lab_pin.sym} 2100 330 0 1 {name=l108 lab=vss}
T {as C10} 2125 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MPBN L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l109 lab=bp}
C {lab_pin.sym} -20 600 0 0 {name=l110 lab=readyb}
C {lab_pin.sym} 20 630 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 20 600 0 1 {name=l112 lab=vss}
T {precharge, 40 ns into 20 pF} 45 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 600 0 0 {name=MPBP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 630 0 1 {name=l113 lab=bp}
C {lab_pin.sym} 130 600 0 0 {name=l114 lab=ready}
C {lab_pin.sym} 170 570 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 170 600 0 1 {name=l116 lab=vdd}
T {pfet half of the precharge gate} 195 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MPCN L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l117 lab=c1}
C {lab_pin.sym} 280 600 0 0 {name=l118 lab=readyb}
C {lab_pin.sym} 320 630 0 1 {name=l119 lab=vcm}
C {lab_pin.sym} 320 600 0 1 {name=l120 lab=vss}
T {as MAN} 345 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 600 0 0 {name=MPCP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 630 0 1 {name=l121 lab=c1}
C {lab_pin.sym} 430 600 0 0 {name=l122 lab=ready}
C {lab_pin.sym} 470 570 0 1 {name=l123 lab=vcm}
C {lab_pin.sym} 470 600 0 1 {name=l124 lab=vdd}
T {as MAP} 495 590 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=Cw_calb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 870 0 1 {name=l125 lab=calb}
C {lab_pin.sym} 0 930 0 1 {name=l126 lab=vss}
C {capa.sym} 100 900 0 0 {name=Cw_readyb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 870 0 1 {name=l127 lab=readyb}
C {lab_pin.sym} 100 930 0 1 {name=l128 lab=vss}
C {capa.sym} 200 900 0 0 {name=Cw_clkn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 870 0 1 {name=l129 lab=clkn}
C {lab_pin.sym} 200 930 0 1 {name=l130 lab=vss}
C {capa.sym} 300 900 0 0 {name=Cw_g1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 870 0 1 {name=l131 lab=g1}
C {lab_pin.sym} 300 930 0 1 {name=l132 lab=vss}
C {capa.sym} 400 900 0 0 {name=Cw_clkg m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 870 0 1 {name=l133 lab=clkg}
C {lab_pin.sym} 400 930 0 1 {name=l134 lab=vss}
C {capa.sym} 500 900 0 0 {name=Cw_ra m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 870 0 1 {name=l135 lab=ra}
C {lab_pin.sym} 500 930 0 1 {name=l136 lab=vss}
C {capa.sym} 600 900 0 0 {name=Cw_ra1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 870 0 1 {name=l137 lab=ra1}
C {lab_pin.sym} 600 930 0 1 {name=l138 lab=vss}
C {capa.sym} 700 900 0 0 {name=Cw_ra2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 870 0 1 {name=l139 lab=ra2}
C {lab_pin.sym} 700 930 0 1 {name=l140 lab=vss}
C {capa.sym} 800 900 0 0 {name=Cw_ra3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 870 0 1 {name=l141 lab=ra3}
C {lab_pin.sym} 800 930 0 1 {name=l142 lab=vss}
C {capa.sym} 900 900 0 0 {name=Cw_att m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 870 0 1 {name=l143 lab=att}
C {lab_pin.sym} 900 930 0 1 {name=l144 lab=vss}
C {capa.sym} 1000 900 0 0 {name=Cw_sel m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 870 0 1 {name=l145 lab=sel}
C {lab_pin.sym} 1000 930 0 1 {name=l146 lab=vss}
C {capa.sym} 1100 900 0 0 {name=Cw_rs1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 870 0 1 {name=l147 lab=rs1}
C {lab_pin.sym} 1100 930 0 1 {name=l148 lab=vss}
C {capa.sym} 1200 900 0 0 {name=Cw_rs2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 870 0 1 {name=l149 lab=rs2}
C {lab_pin.sym} 1200 930 0 1 {name=l150 lab=vss}
C {capa.sym} 1300 900 0 0 {name=Cw_rs3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 870 0 1 {name=l151 lab=rs3}
C {lab_pin.sym} 1300 930 0 1 {name=l152 lab=vss}
C {capa.sym} 1400 900 0 0 {name=Cw_vin m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 870 0 1 {name=l153 lab=vin}
C {lab_pin.sym} 1400 930 0 1 {name=l154 lab=vss}
C {capa.sym} 1500 900 0 0 {name=Cw_clk m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 870 0 1 {name=l155 lab=clk}
C {lab_pin.sym} 1500 930 0 1 {name=l156 lab=vss}
C {capa.sym} 1600 900 0 0 {name=Cw_cal m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 870 0 1 {name=l157 lab=cal}
C {lab_pin.sym} 1600 930 0 1 {name=l158 lab=vss}
C {capa.sym} 1700 900 0 0 {name=Cw_ready m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 870 0 1 {name=l159 lab=ready}
C {lab_pin.sym} 1700 930 0 1 {name=l160 lab=vss}
C {capa.sym} 0 1100 0 0 {name=Cw_bp m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1070 0 1 {name=l161 lab=bp}
C {lab_pin.sym} 0 1130 0 1 {name=l162 lab=vss}
C {capa.sym} 100 1100 0 0 {name=Cw_c1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 1070 0 1 {name=l163 lab=c1}
C {lab_pin.sym} 100 1130 0 1 {name=l164 lab=vss}
C {capa.sym} 200 1100 0 0 {name=Cw_c1m m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1070 0 1 {name=l165 lab=c1m}
C {lab_pin.sym} 200 1130 0 1 {name=l166 lab=vss}
C {capa.sym} 300 1100 0 0 {name=Cw_vcm m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1070 0 1 {name=l167 lab=vcm}
C {lab_pin.sym} 300 1130 0 1 {name=l168 lab=vss}
