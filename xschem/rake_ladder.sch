v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -2200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -2180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -2160 0 0 {name=p3 lab=in}
C {iopin.sym} -300 -2140 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -2120 0 0 {name=p5 lab=dump}
C {ipin.sym} -300 -2100 0 0 {name=p6 lab=b5}
C {ipin.sym} -300 -2080 0 0 {name=p7 lab=b4}
C {ipin.sym} -300 -2060 0 0 {name=p8 lab=b3}
C {ipin.sym} -300 -2040 0 0 {name=p9 lab=b2}
C {ipin.sym} -300 -2020 0 0 {name=p10 lab=b1}
C {ipin.sym} -300 -2000 0 0 {name=p11 lab=b0}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=RS5 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 250 30 0 1 {name=l2 lab=a4}
C {lab_pin.sym} 230 0 0 0 {name=l3 lab=vss}
T {unit r, 5 kohm} 275 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RL5A W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l4 lab=in}
C {lab_pin.sym} 0 130 0 1 {name=l5 lab=m5}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vss}
T {2r as two units for match} 25 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RL5B W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l7 lab=m5}
C {lab_pin.sym} 0 230 0 1 {name=l8 lab=l5}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=vss}
T {as RS5} 25 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNO5 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=l5}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=b5}
C {lab_pin.sym} 20 350 0 1 {name=l12 lab=out}
C {lab_pin.sym} 20 320 0 1 {name=l13 lab=vss}
T {w: 1% of 2r at ss_cold, 1.62 v} 45 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 320 0 0 {name=MPO5 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 350 0 1 {name=l14 lab=l5}
C {lab_pin.sym} 130 320 0 0 {name=l15 lab=bb5}
C {lab_pin.sym} 170 290 0 1 {name=l16 lab=out}
C {lab_pin.sym} 170 320 0 1 {name=l17 lab=vdd}
T {pfet trims on-resistance only} 195 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=MND5 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l18 lab=l5}
C {lab_pin.sym} -20 420 0 0 {name=l19 lab=bb5}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=dump}
C {lab_pin.sym} 20 420 0 1 {name=l21 lab=vss}
T {as MNO5} 45 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 420 0 0 {name=MPD5 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 450 0 1 {name=l22 lab=l5}
C {lab_pin.sym} 130 420 0 0 {name=l23 lab=b5}
C {lab_pin.sym} 170 390 0 1 {name=l24 lab=dump}
C {lab_pin.sym} 170 420 0 1 {name=l25 lab=vdd}
T {as MPO5} 195 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=RS4 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 1 {name=l32 lab=a4}
C {lab_pin.sym} 750 30 0 1 {name=l33 lab=a3}
C {lab_pin.sym} 730 0 0 0 {name=l34 lab=vss}
T {as RS5} 775 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=RL4A W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 70 0 1 {name=l35 lab=a4}
C {lab_pin.sym} 500 130 0 1 {name=l36 lab=m4}
C {lab_pin.sym} 480 100 0 0 {name=l37 lab=vss}
T {as RS5} 525 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=RL4B W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 1 {name=l38 lab=m4}
C {lab_pin.sym} 500 230 0 1 {name=l39 lab=l4}
C {lab_pin.sym} 480 200 0 0 {name=l40 lab=vss}
T {as RS5} 525 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 320 0 0 {name=MNO4 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l41 lab=l4}
C {lab_pin.sym} 480 320 0 0 {name=l42 lab=b4}
C {lab_pin.sym} 520 350 0 1 {name=l43 lab=out}
C {lab_pin.sym} 520 320 0 1 {name=l44 lab=vss}
T {as MNO5} 545 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 320 0 0 {name=MPO4 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 350 0 1 {name=l45 lab=l4}
C {lab_pin.sym} 630 320 0 0 {name=l46 lab=bb4}
C {lab_pin.sym} 670 290 0 1 {name=l47 lab=out}
C {lab_pin.sym} 670 320 0 1 {name=l48 lab=vdd}
T {as MPO5} 695 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 420 0 0 {name=MND4 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l49 lab=l4}
C {lab_pin.sym} 480 420 0 0 {name=l50 lab=bb4}
C {lab_pin.sym} 520 450 0 1 {name=l51 lab=dump}
C {lab_pin.sym} 520 420 0 1 {name=l52 lab=vss}
T {as MNO5} 545 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 420 0 0 {name=MPD4 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 450 0 1 {name=l53 lab=l4}
C {lab_pin.sym} 630 420 0 0 {name=l54 lab=b4}
C {lab_pin.sym} 670 390 0 1 {name=l55 lab=dump}
C {lab_pin.sym} 670 420 0 1 {name=l56 lab=vdd}
T {as MPO5} 695 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 0 0 0 {name=RS3 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -30 0 1 {name=l63 lab=a3}
C {lab_pin.sym} 1250 30 0 1 {name=l64 lab=a2}
C {lab_pin.sym} 1230 0 0 0 {name=l65 lab=vss}
T {as RS5} 1275 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RL3A W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 70 0 1 {name=l66 lab=a3}
C {lab_pin.sym} 1000 130 0 1 {name=l67 lab=m3}
C {lab_pin.sym} 980 100 0 0 {name=l68 lab=vss}
T {as RS5} 1025 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RL3B W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l69 lab=m3}
C {lab_pin.sym} 1000 230 0 1 {name=l70 lab=l3}
C {lab_pin.sym} 980 200 0 0 {name=l71 lab=vss}
T {as RS5} 1025 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 320 0 0 {name=MNO3 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l72 lab=l3}
C {lab_pin.sym} 980 320 0 0 {name=l73 lab=b3}
C {lab_pin.sym} 1020 350 0 1 {name=l74 lab=out}
C {lab_pin.sym} 1020 320 0 1 {name=l75 lab=vss}
T {as MNO5} 1045 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 320 0 0 {name=MPO3 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 350 0 1 {name=l76 lab=l3}
C {lab_pin.sym} 1130 320 0 0 {name=l77 lab=bb3}
C {lab_pin.sym} 1170 290 0 1 {name=l78 lab=out}
C {lab_pin.sym} 1170 320 0 1 {name=l79 lab=vdd}
T {as MPO5} 1195 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 420 0 0 {name=MND3 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l80 lab=l3}
C {lab_pin.sym} 980 420 0 0 {name=l81 lab=bb3}
C {lab_pin.sym} 1020 450 0 1 {name=l82 lab=dump}
C {lab_pin.sym} 1020 420 0 1 {name=l83 lab=vss}
T {as MNO5} 1045 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 420 0 0 {name=MPD3 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 450 0 1 {name=l84 lab=l3}
C {lab_pin.sym} 1130 420 0 0 {name=l85 lab=b3}
C {lab_pin.sym} 1170 390 0 1 {name=l86 lab=dump}
C {lab_pin.sym} 1170 420 0 1 {name=l87 lab=vdd}
T {as MPO5} 1195 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 0 0 0 {name=RS2 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -30 0 1 {name=l94 lab=a2}
C {lab_pin.sym} 1750 30 0 1 {name=l95 lab=a1}
C {lab_pin.sym} 1730 0 0 0 {name=l96 lab=vss}
T {as RS5} 1775 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=RL2A W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 70 0 1 {name=l97 lab=a2}
C {lab_pin.sym} 1500 130 0 1 {name=l98 lab=m2}
C {lab_pin.sym} 1480 100 0 0 {name=l99 lab=vss}
T {as RS5} 1525 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RL2B W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 1 {name=l100 lab=m2}
C {lab_pin.sym} 1500 230 0 1 {name=l101 lab=l2}
C {lab_pin.sym} 1480 200 0 0 {name=l102 lab=vss}
T {as RS5} 1525 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 320 0 0 {name=MNO2 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l103 lab=l2}
C {lab_pin.sym} 1480 320 0 0 {name=l104 lab=b2}
C {lab_pin.sym} 1520 350 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1520 320 0 1 {name=l106 lab=vss}
T {as MNO5} 1545 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 320 0 0 {name=MPO2 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 350 0 1 {name=l107 lab=l2}
C {lab_pin.sym} 1630 320 0 0 {name=l108 lab=bb2}
C {lab_pin.sym} 1670 290 0 1 {name=l109 lab=out}
C {lab_pin.sym} 1670 320 0 1 {name=l110 lab=vdd}
T {as MPO5} 1695 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 420 0 0 {name=MND2 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 390 0 1 {name=l111 lab=l2}
C {lab_pin.sym} 1480 420 0 0 {name=l112 lab=bb2}
C {lab_pin.sym} 1520 450 0 1 {name=l113 lab=dump}
C {lab_pin.sym} 1520 420 0 1 {name=l114 lab=vss}
T {as MNO5} 1545 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 420 0 0 {name=MPD2 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 450 0 1 {name=l115 lab=l2}
C {lab_pin.sym} 1630 420 0 0 {name=l116 lab=b2}
C {lab_pin.sym} 1670 390 0 1 {name=l117 lab=dump}
C {lab_pin.sym} 1670 420 0 1 {name=l118 lab=vdd}
T {as MPO5} 1695 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 0 0 0 {name=RS1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 -30 0 1 {name=l125 lab=a1}
C {lab_pin.sym} 2250 30 0 1 {name=l126 lab=a0}
C {lab_pin.sym} 2230 0 0 0 {name=l127 lab=vss}
T {as RS5} 2275 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=RL1A W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 70 0 1 {name=l128 lab=a1}
C {lab_pin.sym} 2000 130 0 1 {name=l129 lab=m1}
C {lab_pin.sym} 1980 100 0 0 {name=l130 lab=vss}
T {as RS5} 2025 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RL1B W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l131 lab=m1}
C {lab_pin.sym} 2000 230 0 1 {name=l132 lab=l1}
C {lab_pin.sym} 1980 200 0 0 {name=l133 lab=vss}
T {as RS5} 2025 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 320 0 0 {name=MNO1 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l134 lab=l1}
C {lab_pin.sym} 1980 320 0 0 {name=l135 lab=b1}
C {lab_pin.sym} 2020 350 0 1 {name=l136 lab=out}
C {lab_pin.sym} 2020 320 0 1 {name=l137 lab=vss}
T {as MNO5} 2045 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 320 0 0 {name=MPO1 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 350 0 1 {name=l138 lab=l1}
C {lab_pin.sym} 2130 320 0 0 {name=l139 lab=bb1}
C {lab_pin.sym} 2170 290 0 1 {name=l140 lab=out}
C {lab_pin.sym} 2170 320 0 1 {name=l141 lab=vdd}
T {as MPO5} 2195 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 420 0 0 {name=MND1 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 390 0 1 {name=l142 lab=l1}
C {lab_pin.sym} 1980 420 0 0 {name=l143 lab=bb1}
C {lab_pin.sym} 2020 450 0 1 {name=l144 lab=dump}
C {lab_pin.sym} 2020 420 0 1 {name=l145 lab=vss}
T {as MNO5} 2045 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 420 0 0 {name=MPD1 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 450 0 1 {name=l146 lab=l1}
C {lab_pin.sym} 2130 420 0 0 {name=l147 lab=b1}
C {lab_pin.sym} 2170 390 0 1 {name=l148 lab=dump}
C {lab_pin.sym} 2170 420 0 1 {name=l149 lab=vdd}
T {as MPO5} 2195 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 100 0 0 {name=RL0A W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 70 0 1 {name=l156 lab=a0}
C {lab_pin.sym} 2500 130 0 1 {name=l157 lab=m0}
C {lab_pin.sym} 2480 100 0 0 {name=l158 lab=vss}
T {as RS5} 2525 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 200 0 0 {name=RL0B W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 170 0 1 {name=l159 lab=m0}
C {lab_pin.sym} 2500 230 0 1 {name=l160 lab=l0}
C {lab_pin.sym} 2480 200 0 0 {name=l161 lab=vss}
T {as RS5} 2525 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 320 0 0 {name=MNO0 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 290 0 1 {name=l162 lab=l0}
C {lab_pin.sym} 2480 320 0 0 {name=l163 lab=b0e}
C {lab_pin.sym} 2520 350 0 1 {name=l164 lab=out}
C {lab_pin.sym} 2520 320 0 1 {name=l165 lab=vss}
T {as MNO5} 2545 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2650 320 0 0 {name=MPO0 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2670 350 0 1 {name=l166 lab=l0}
C {lab_pin.sym} 2630 320 0 0 {name=l167 lab=b0eb}
C {lab_pin.sym} 2670 290 0 1 {name=l168 lab=out}
C {lab_pin.sym} 2670 320 0 1 {name=l169 lab=vdd}
T {as MPO5} 2695 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 420 0 0 {name=MND0 L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 390 0 1 {name=l170 lab=l0}
C {lab_pin.sym} 2480 420 0 0 {name=l171 lab=b0eb}
C {lab_pin.sym} 2520 450 0 1 {name=l172 lab=dump}
C {lab_pin.sym} 2520 420 0 1 {name=l173 lab=vss}
T {as MNO5} 2545 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2650 420 0 0 {name=MPD0 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2670 450 0 1 {name=l174 lab=l0}
C {lab_pin.sym} 2630 420 0 0 {name=l175 lab=b0e}
C {lab_pin.sym} 2670 390 0 1 {name=l176 lab=dump}
C {lab_pin.sym} 2670 420 0 1 {name=l177 lab=vdd}
T {as MPO5} 2695 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 100 0 0 {name=RTA W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 70 0 1 {name=l182 lab=a0}
C {lab_pin.sym} 3000 130 0 1 {name=l183 lab=mt}
C {lab_pin.sym} 2980 100 0 0 {name=l184 lab=vss}
T {termination 2r} 3025 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=RTB W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 1 {name=l185 lab=mt}
C {lab_pin.sym} 3000 230 0 1 {name=l186 lab=lt}
C {lab_pin.sym} 2980 200 0 0 {name=l187 lab=vss}
T {as RS5} 3025 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 420 0 0 {name=MNT L=0.35 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 390 0 1 {name=l188 lab=lt}
C {lab_pin.sym} 2980 420 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 3020 450 0 1 {name=l190 lab=dump}
C {lab_pin.sym} 3020 420 0 1 {name=l191 lab=vss}
T {dummy switch matches leg resistance} 3045 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 420 0 0 {name=MPT L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 450 0 1 {name=l192 lab=lt}
C {lab_pin.sym} 3130 420 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 3170 390 0 1 {name=l194 lab=dump}
C {lab_pin.sym} 3170 420 0 1 {name=l195 lab=vdd}
T {as MPO5} 3195 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MIP5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l206 lab=bb5}
C {lab_pin.sym} -20 700 0 0 {name=l207 lab=b5}
C {lab_pin.sym} 20 670 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l209 lab=vdd}
T {inverter, drives 140 um of gate} 45 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MIN5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l210 lab=bb5}
C {lab_pin.sym} -20 800 0 0 {name=l211 lab=b5}
C {lab_pin.sym} 20 830 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l213 lab=vss}
T {half the pfet, fast enough} 45 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MIP4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l218 lab=bb4}
C {lab_pin.sym} 280 700 0 0 {name=l219 lab=b4}
C {lab_pin.sym} 320 670 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 320 700 0 1 {name=l221 lab=vdd}
T {as MIP5} 345 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MIN4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l222 lab=bb4}
C {lab_pin.sym} 280 800 0 0 {name=l223 lab=b4}
C {lab_pin.sym} 320 830 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l225 lab=vss}
T {half the pfet, fast enough} 345 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MIP3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l230 lab=bb3}
C {lab_pin.sym} 580 700 0 0 {name=l231 lab=b3}
C {lab_pin.sym} 620 670 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} 620 700 0 1 {name=l233 lab=vdd}
T {as MIP5} 645 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MIN3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l234 lab=bb3}
C {lab_pin.sym} 580 800 0 0 {name=l235 lab=b3}
C {lab_pin.sym} 620 830 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l237 lab=vss}
T {half the pfet, fast enough} 645 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MIP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l242 lab=bb2}
C {lab_pin.sym} 880 700 0 0 {name=l243 lab=b2}
C {lab_pin.sym} 920 670 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 920 700 0 1 {name=l245 lab=vdd}
T {as MIP5} 945 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MIN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l246 lab=bb2}
C {lab_pin.sym} 880 800 0 0 {name=l247 lab=b2}
C {lab_pin.sym} 920 830 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l249 lab=vss}
T {half the pfet, fast enough} 945 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MIP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l254 lab=bb1}
C {lab_pin.sym} 1180 700 0 0 {name=l255 lab=b1}
C {lab_pin.sym} 1220 670 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} 1220 700 0 1 {name=l257 lab=vdd}
T {as MIP5} 1245 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MIN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l258 lab=bb1}
C {lab_pin.sym} 1180 800 0 0 {name=l259 lab=b1}
C {lab_pin.sym} 1220 830 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l261 lab=vss}
T {half the pfet, fast enough} 1245 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MZP5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l266 lab=s1}
C {lab_pin.sym} 1780 700 0 0 {name=l267 lab=b5}
C {lab_pin.sym} 1820 670 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l269 lab=vdd}
T {five-high stack, slow is fine} 1845 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MZN5 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l270 lab=z}
C {lab_pin.sym} 1780 800 0 0 {name=l271 lab=b5}
C {lab_pin.sym} 1820 830 0 1 {name=l272 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l273 lab=vss}
T {parallel pull-down, minimum} 1845 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 700 0 0 {name=MZP4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 730 0 1 {name=l274 lab=s2}
C {lab_pin.sym} 1930 700 0 0 {name=l275 lab=b4}
C {lab_pin.sym} 1970 670 0 1 {name=l276 lab=s1}
C {lab_pin.sym} 1970 700 0 1 {name=l277 lab=vdd}
T {as MIP5} 1995 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 800 0 0 {name=MZN4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 770 0 1 {name=l278 lab=z}
C {lab_pin.sym} 1930 800 0 0 {name=l279 lab=b4}
C {lab_pin.sym} 1970 830 0 1 {name=l280 lab=vss}
C {lab_pin.sym} 1970 800 0 1 {name=l281 lab=vss}
T {parallel pull-down, minimum} 1995 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=MZP3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l282 lab=s3}
C {lab_pin.sym} 2080 700 0 0 {name=l283 lab=b3}
C {lab_pin.sym} 2120 670 0 1 {name=l284 lab=s2}
C {lab_pin.sym} 2120 700 0 1 {name=l285 lab=vdd}
T {as MIP5} 2145 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MZN3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l286 lab=z}
C {lab_pin.sym} 2080 800 0 0 {name=l287 lab=b3}
C {lab_pin.sym} 2120 830 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l289 lab=vss}
T {parallel pull-down, minimum} 2145 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 700 0 0 {name=MZP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 730 0 1 {name=l290 lab=s4}
C {lab_pin.sym} 2230 700 0 0 {name=l291 lab=b2}
C {lab_pin.sym} 2270 670 0 1 {name=l292 lab=s3}
C {lab_pin.sym} 2270 700 0 1 {name=l293 lab=vdd}
T {as MIP5} 2295 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 800 0 0 {name=MZN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 770 0 1 {name=l294 lab=z}
C {lab_pin.sym} 2230 800 0 0 {name=l295 lab=b2}
C {lab_pin.sym} 2270 830 0 1 {name=l296 lab=vss}
C {lab_pin.sym} 2270 800 0 1 {name=l297 lab=vss}
T {parallel pull-down, minimum} 2295 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=MZP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l298 lab=z}
C {lab_pin.sym} 2380 700 0 0 {name=l299 lab=b1}
C {lab_pin.sym} 2420 670 0 1 {name=l300 lab=s4}
C {lab_pin.sym} 2420 700 0 1 {name=l301 lab=vdd}
T {as MIP5} 2445 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MZN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l302 lab=z}
C {lab_pin.sym} 2380 800 0 0 {name=l303 lab=b1}
C {lab_pin.sym} 2420 830 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l305 lab=vss}
T {parallel pull-down, minimum} 2445 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 700 0 0 {name=MOP0 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 730 0 1 {name=l316 lab=s5}
C {lab_pin.sym} 2680 700 0 0 {name=l317 lab=b0}
C {lab_pin.sym} 2720 670 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 2720 700 0 1 {name=l319 lab=vdd}
T {nor of b0 and z} 2745 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 700 0 0 {name=MOP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 730 0 1 {name=l320 lab=b0eb}
C {lab_pin.sym} 2830 700 0 0 {name=l321 lab=z}
C {lab_pin.sym} 2870 670 0 1 {name=l322 lab=s5}
C {lab_pin.sym} 2870 700 0 1 {name=l323 lab=vdd}
T {as MIP5} 2895 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=MON0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l324 lab=b0eb}
C {lab_pin.sym} 2680 800 0 0 {name=l325 lab=b0}
C {lab_pin.sym} 2720 830 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 2720 800 0 1 {name=l327 lab=vss}
T {minimum, static path} 2745 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 800 0 0 {name=MON1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 770 0 1 {name=l328 lab=b0eb}
C {lab_pin.sym} 2830 800 0 0 {name=l329 lab=z}
C {lab_pin.sym} 2870 830 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 2870 800 0 1 {name=l331 lab=vss}
T {as MZN5} 2895 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3050 700 0 0 {name=MEP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 730 0 1 {name=l332 lab=b0e}
C {lab_pin.sym} 3030 700 0 0 {name=l333 lab=b0eb}
C {lab_pin.sym} 3070 670 0 1 {name=l334 lab=vdd}
C {lab_pin.sym} 3070 700 0 1 {name=l335 lab=vdd}
T {inverter pull-up} 3095 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3050 800 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 770 0 1 {name=l336 lab=b0e}
C {lab_pin.sym} 3030 800 0 0 {name=l337 lab=b0eb}
C {lab_pin.sym} 3070 830 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 3070 800 0 1 {name=l339 lab=vss}
T {inverter, drives 140 um of gate} 3095 790 0 0 0.2 0.2 {}
