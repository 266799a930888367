v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=ib}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=en}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=inp}
C {ipin.sym} 0 -300 0 0 {name=p6 lab=inn}
C {opin.sym} 0 -280 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {logic inverter for en} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {minimum size} 70 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=ib}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {ib diode, short for a fast wake} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=ib}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {passes the mirror gate} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {grounds nb in power-down} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M6 L=0.5 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=tail1}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=vss}
T {40 uA tail} 70 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M7 L=0.5 W=3.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=tail2}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
T {17 uA tail, three times M3} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M8 L=2 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l29 lab=o1n}
C {lab_pin.sym} -20 700 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 20 730 0 1 {name=l31 lab=tail1}
C {lab_pin.sym} 20 700 0 1 {name=l32 lab=vss}
T {64 um2 for 0.6 mV pair sigma} 70 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M9 L=2 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l33 lab=o1p}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=tail1}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=vss}
T {matched to M8} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R1 W=1.41 L=76.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 300 130 0 0 {name=l38 lab=o1n}
C {lab_pin.sym} 280 100 0 0 {name=l39 lab=vss}
T {17.7 kohm, gain 5.8, wide for match} 330 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R2 W=1.41 L=76.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 300 230 0 0 {name=l41 lab=o1p}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=vss}
T {matched to R1} 330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M10 L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l43 lab=d2a}
C {lab_pin.sym} 280 300 0 0 {name=l44 lab=o1p}
C {lab_pin.sym} 320 330 0 1 {name=l45 lab=tail2}
C {lab_pin.sym} 320 300 0 1 {name=l46 lab=vss}
T {weak inversion, gm well above the mirrors} 370 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M11 L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l47 lab=d2b}
C {lab_pin.sym} 280 400 0 0 {name=l48 lab=o1n}
C {lab_pin.sym} 320 430 0 1 {name=l49 lab=tail2}
C {lab_pin.sym} 320 400 0 1 {name=l50 lab=vss}
T {matched to M10} 370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=M12 L=1.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l51 lab=d2a}
C {lab_pin.sym} 280 500 0 0 {name=l52 lab=d2a}
C {lab_pin.sym} 320 530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 320 500 0 1 {name=l54 lab=vdd}
T {lvt for headroom, area for match} 370 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M13 L=1.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l55 lab=d2b}
C {lab_pin.sym} 280 600 0 0 {name=l56 lab=d2b}
C {lab_pin.sym} 320 630 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l58 lab=vdd}
T {matched to M12} 370 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=M14 L=1.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l59 lab=out2}
C {lab_pin.sym} 280 700 0 0 {name=l60 lab=d2a}
C {lab_pin.sym} 320 730 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 320 700 0 1 {name=l62 lab=vdd}
T {1:1 mirror of M12} 370 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M15 L=1.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l63 lab=d2c}
C {lab_pin.sym} 580 0 0 0 {name=l64 lab=d2b}
C {lab_pin.sym} 620 30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l66 lab=vdd}
T {1:1 mirror of M13} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M16 L=1 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l67 lab=d2c}
C {lab_pin.sym} 580 100 0 0 {name=l68 lab=d2c}
C {lab_pin.sym} 620 130 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l70 lab=vss}
T {l 1 um for mirror match} 670 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M17 L=1 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l71 lab=out2}
C {lab_pin.sym} 580 200 0 0 {name=l72 lab=d2c}
C {lab_pin.sym} 620 230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l74 lab=vss}
T {matched to M16} 670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l75 lab=out2}
C {lab_pin.sym} 580 300 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 620 330 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l78 lab=vss}
T {holds out2 low when off} 670 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R3 W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l79 lab=x}
C {lab_pin.sym} 600 430 0 0 {name=l80 lab=fb}
C {lab_pin.sym} 580 400 0 0 {name=l81 lab=vss}
T {100 kohm, sets out2 at the sense trip} 630 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=M31 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l82 lab=fb}
C {lab_pin.sym} 580 500 0 0 {name=l83 lab=enb}
C {lab_pin.sym} 620 530 0 1 {name=l84 lab=out2}
C {lab_pin.sym} 620 500 0 1 {name=l85 lab=vdd}
T {opens the feedback when off} 670 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l86 lab=sense}
C {lab_pin.sym} 580 600 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 630 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l89 lab=vdd}
T {always on, matches M25} 670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l90 lab=sense}
C {lab_pin.sym} 580 700 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 730 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 620 700 0 1 {name=l93 lab=vdd}
T {copy of M22} 670 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l94 lab=x}
C {lab_pin.sym} 880 0 0 0 {name=l95 lab=out2}
C {lab_pin.sym} 920 30 0 1 {name=l96 lab=sense}
C {lab_pin.sym} 920 0 0 1 {name=l97 lab=vdd}
T {sense unit, copied in M29, M26, M33} 970 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=M29 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l98 lab=x}
C {lab_pin.sym} 880 100 0 0 {name=l99 lab=out2}
C {lab_pin.sym} 920 130 0 1 {name=l100 lab=sense}
C {lab_pin.sym} 920 100 0 1 {name=l101 lab=vdd}
T {copy of M23} 970 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M24 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l102 lab=x}
C {lab_pin.sym} 880 200 0 0 {name=l103 lab=out2}
C {lab_pin.sym} 920 230 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l105 lab=vss}
T {sense unit, copied in M30, M27, M34} 970 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M30 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l106 lab=x}
C {lab_pin.sym} 880 300 0 0 {name=l107 lab=out2}
C {lab_pin.sym} 920 330 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l109 lab=vss}
T {copy of M24} 970 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l110 lab=drive}
C {lab_pin.sym} 880 400 0 0 {name=l111 lab=enb}
C {lab_pin.sym} 920 430 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=l113 lab=vdd}
T {off when off, cuts the lvt leakage} 970 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l114 lab=drive}
C {lab_pin.sym} 880 500 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 920 530 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 920 500 0 1 {name=l117 lab=vdd}
T {copy of M25} 970 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M26 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l118 lab=out}
C {lab_pin.sym} 880 600 0 0 {name=l119 lab=x}
C {lab_pin.sym} 920 630 0 1 {name=l120 lab=drive}
C {lab_pin.sym} 920 600 0 1 {name=l121 lab=vdd}
T {copy of M23, trips at the x rest level} 970 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=M33 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l122 lab=out}
C {lab_pin.sym} 880 700 0 0 {name=l123 lab=x}
C {lab_pin.sym} 920 730 0 1 {name=l124 lab=drive}
C {lab_pin.sym} 920 700 0 1 {name=l125 lab=vdd}
T {copy of M23} 970 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M27 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l126 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l127 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l129 lab=vss}
T {copy of M24, holds out low when off} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M34 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l130 lab=out}
C {lab_pin.sym} 1180 100 0 0 {name=l131 lab=x}
C {lab_pin.sym} 1220 130 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l133 lab=vss}
T {copy of M24} 1270 90 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -30 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l135 lab=vss}
C {capa.sym} 1700 0 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 -30 0 0 {name=l136 lab=ib}
C {lab_pin.sym} 1700 30 0 0 {name=l137 lab=vss}
C {capa.sym} 1800 0 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 -30 0 0 {name=l138 lab=en}
C {lab_pin.sym} 1800 30 0 0 {name=l139 lab=vss}
C {capa.sym} 1900 0 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 -30 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 1900 30 0 0 {name=l141 lab=vss}
C {capa.sym} 2000 0 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -30 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 2000 30 0 0 {name=l143 lab=vss}
C {capa.sym} 2100 0 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 -30 0 0 {name=l144 lab=inp}
C {lab_pin.sym} 2100 30 0 0 {name=l145 lab=vss}
C {capa.sym} 2200 0 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -30 0 0 {name=l146 lab=inn}
C {lab_pin.sym} 2200 30 0 0 {name=l147 lab=vss}
C {capa.sym} 2300 0 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 -30 0 0 {name=l148 lab=tail1}
C {lab_pin.sym} 2300 30 0 0 {name=l149 lab=vss}
C {capa.sym} 2400 0 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 -30 0 0 {name=l150 lab=tail2}
C {lab_pin.sym} 2400 30 0 0 {name=l151 lab=vss}
C {capa.sym} 2500 0 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 -30 0 0 {name=l152 lab=o1n}
C {lab_pin.sym} 2500 30 0 0 {name=l153 lab=vss}
C {capa.sym} 1600 200 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 170 0 0 {name=l154 lab=o1p}
C {lab_pin.sym} 1600 230 0 0 {name=l155 lab=vss}
C {capa.sym} 1700 200 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 170 0 0 {name=l156 lab=d2a}
C {lab_pin.sym} 1700 230 0 0 {name=l157 lab=vss}
C {capa.sym} 1800 200 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 170 0 0 {name=l158 lab=d2b}
C {lab_pin.sym} 1800 230 0 0 {name=l159 lab=vss}
C {capa.sym} 1900 200 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 170 0 0 {name=l160 lab=d2c}
C {lab_pin.sym} 1900 230 0 0 {name=l161 lab=vss}
C {capa.sym} 2000 200 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 170 0 0 {name=l162 lab=out2}
C {lab_pin.sym} 2000 230 0 0 {name=l163 lab=vss}
C {capa.sym} 2100 200 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 170 0 0 {name=l164 lab=fb}
C {lab_pin.sym} 2100 230 0 0 {name=l165 lab=vss}
C {capa.sym} 2200 200 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 170 0 0 {name=l166 lab=sense}
C {lab_pin.sym} 2200 230 0 0 {name=l167 lab=vss}
C {capa.sym} 2300 200 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 170 0 0 {name=l168 lab=x}
C {lab_pin.sym} 2300 230 0 0 {name=l169 lab=vss}
C {capa.sym} 2400 200 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 170 0 0 {name=l170 lab=drive}
C {lab_pin.sym} 2400 230 0 0 {name=l171 lab=vss}
C {capa.sym} 2500 200 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 170 0 0 {name=l172 lab=out}
C {lab_pin.sym} 2500 230 0 0 {name=l173 lab=vss}
