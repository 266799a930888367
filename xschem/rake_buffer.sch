v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ib}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=in}
C {opin.sym} -200 -320 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=vss}
T {ib diode, long for match} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB1 L=4 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=tn}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 320 0 0 1 {name=l13 lab=vss}
T {n pair tail, 5 uA units} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=vss}
T {pfet reference 5 uA} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l18 lab=gn}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=nf}
C {lab_pin.sym} 920 0 0 1 {name=l21 lab=vss}
T {class ab sink, filtered gate} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 1220 0 0 1 {name=l25 lab=vss}
T {pfet stack 5 uA} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP0 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 1480 0 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 1520 0 0 1 {name=l29 lab=vdd}
T {pfet diode 5 uA} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP5 L=4 W=16 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l31 lab=tp}
C {lab_pin.sym} 1780 0 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 1820 0 0 1 {name=l33 lab=vdd}
T {p pair tail, 5 uA units} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP6 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l35 lab=gp}
C {lab_pin.sym} 2080 0 0 0 {name=l36 lab=pf}
C {lab_pin.sym} 2120 0 0 1 {name=l37 lab=vdd}
T {class ab source, filtered gate} 2060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 0 330 0 0 {name=l39 lab=pf}
C {lab_pin.sym} -20 300 0 0 {name=l40 lab=vss}
T {gate filter, bias noise off gp} -40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C3 model=cap_mim_m3_1 W=49.5 L=49.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l41 lab=pf}
C {lab_pin.sym} 300 330 0 0 {name=l42 lab=vdd}
T {gate filter below 1 MHz, settles within start-up} 260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l43 lab=ib}
C {lab_pin.sym} 600 330 0 0 {name=l44 lab=nf}
C {lab_pin.sym} 580 300 0 0 {name=l45 lab=vss}
T {gate filter, bias noise off gn} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C4 model=cap_mim_m3_1 W=49.5 L=49.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l46 lab=nf}
C {lab_pin.sym} 900 330 0 0 {name=l47 lab=vss}
T {gate filter below 1 MHz, settles within start-up} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP7 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1220 330 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 1220 300 0 1 {name=l51 lab=vdd}
T {nfet stack 5 uA} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MN1 L=1 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l52 lab=gp}
C {lab_pin.sym} 1520 330 0 1 {name=l53 lab=tn}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=in}
C {lab_pin.sym} 1520 300 0 1 {name=l55 lab=vss}
T {weak inversion for gm and noise} 1460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MN2 L=1 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l56 lab=dn}
C {lab_pin.sym} 1820 330 0 1 {name=l57 lab=tn}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=out}
C {lab_pin.sym} 1820 300 0 1 {name=l59 lab=vss}
T {matched to MN1} 1760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MP3 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 2120 300 0 1 {name=l63 lab=vdd}
T {load, low vsg for range} 2060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP4 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=gp}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=vdd}
T {matched to MP3} -40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MP1 L=1 W=200 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l68 lab=tp}
C {lab_pin.sym} 320 630 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=in}
C {lab_pin.sym} 320 600 0 1 {name=l71 lab=tp}
T {body at source for low range} 260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MP2 L=1 W=200 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l72 lab=tp}
C {lab_pin.sym} 620 630 0 1 {name=l73 lab=dp}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=out}
C {lab_pin.sym} 620 600 0 1 {name=l75 lab=tp}
T {matched to MP1} 560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MN3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l76 lab=dp}
C {lab_pin.sym} 920 630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=dp}
C {lab_pin.sym} 920 600 0 1 {name=l79 lab=vss}
T {lvt load, headroom at low input} 860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MN4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l80 lab=gn}
C {lab_pin.sym} 1220 630 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=dp}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=vss}
T {matched to MN3} 1160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MN5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l84 lab=gp}
C {lab_pin.sym} 1520 630 0 1 {name=l85 lab=gn}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 1520 600 0 1 {name=l87 lab=vss}
T {class ab floating source} 1460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MP8 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l88 lab=gp}
C {lab_pin.sym} 1820 630 0 1 {name=l89 lab=gn}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1820 600 0 1 {name=l91 lab=vdd}
T {class ab floating source} 1760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MN6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l92 lab=vbn}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=xn}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 2120 600 0 1 {name=l95 lab=vss}
T {replica of MN5} 2060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MN7 L=0.75 W=13.3333 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l96 lab=xn}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=xn}
C {lab_pin.sym} 20 900 0 1 {name=l99 lab=vss}
T {output replica, sets quiescent} -40 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MP9 L=0.75 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l101 lab=xp}
C {lab_pin.sym} 280 900 0 0 {name=l102 lab=xp}
C {lab_pin.sym} 320 900 0 1 {name=l103 lab=vdd}
T {output replica, sets quiescent} 260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MP10 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l104 lab=xp}
C {lab_pin.sym} 620 930 0 1 {name=l105 lab=vbp}
C {lab_pin.sym} 580 900 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 620 900 0 1 {name=l107 lab=vdd}
T {replica of MP8} 560 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=MN8 L=0.75 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l108 lab=out}
C {lab_pin.sym} 920 930 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l110 lab=gn}
C {lab_pin.sym} 920 900 0 1 {name=l111 lab=vss}
T {sink, long for loop gain} 860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MP11 L=0.75 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1220 930 0 1 {name=l113 lab=out}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=gp}
C {lab_pin.sym} 1220 900 0 1 {name=l115 lab=vdd}
T {source, long for loop gain} 1160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 900 0 0 {name=R1 W=0.69 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 870 0 0 {name=l116 lab=out}
C {lab_pin.sym} 1500 930 0 0 {name=l117 lab=zn}
C {lab_pin.sym} 1480 900 0 0 {name=l118 lab=vss}
T {zero against the largest load} 1460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=R2 W=0.69 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l119 lab=out}
C {lab_pin.sym} 1800 930 0 0 {name=l120 lab=zp}
C {lab_pin.sym} 1780 900 0 0 {name=l121 lab=vss}
T {zero against the largest load} 1760 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=C1 model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l122 lab=zn}
C {lab_pin.sym} 2100 930 0 0 {name=l123 lab=gn}
T {miller, sets loop bandwidth} 2060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C2 model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l124 lab=zp}
C {lab_pin.sym} 0 1230 0 0 {name=l125 lab=gp}
T {miller, sets loop bandwidth} -40 1260 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1170 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 300 1230 0 0 {name=l127 lab=vss}
C {capa.sym} 600 1200 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1170 0 0 {name=l128 lab=ib}
C {lab_pin.sym} 600 1230 0 0 {name=l129 lab=vss}
C {capa.sym} 900 1200 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1170 0 0 {name=l130 lab=in}
C {lab_pin.sym} 900 1230 0 0 {name=l131 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1170 0 0 {name=l132 lab=out}
C {lab_pin.sym} 1200 1230 0 0 {name=l133 lab=vss}
C {capa.sym} 1500 1200 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 1170 0 0 {name=l134 lab=tn}
C {lab_pin.sym} 1500 1230 0 0 {name=l135 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1170 0 0 {name=l136 lab=tp}
C {lab_pin.sym} 1800 1230 0 0 {name=l137 lab=vss}
C {capa.sym} 2100 1200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1170 0 0 {name=l138 lab=dp}
C {lab_pin.sym} 2100 1230 0 0 {name=l139 lab=vss}
C {capa.sym} 0 1500 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1470 0 0 {name=l140 lab=dn}
C {lab_pin.sym} 0 1530 0 0 {name=l141 lab=vss}
C {capa.sym} 300 1500 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1470 0 0 {name=l142 lab=gn}
C {lab_pin.sym} 300 1530 0 0 {name=l143 lab=vss}
C {capa.sym} 600 1500 0 0 {name=Cw10 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1470 0 0 {name=l144 lab=gp}
C {lab_pin.sym} 600 1530 0 0 {name=l145 lab=vss}
C {capa.sym} 900 1500 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1470 0 0 {name=l146 lab=pb}
C {lab_pin.sym} 900 1530 0 0 {name=l147 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1470 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 1200 1530 0 0 {name=l149 lab=vss}
C {capa.sym} 1500 1500 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 1470 0 0 {name=l150 lab=vbp}
C {lab_pin.sym} 1500 1530 0 0 {name=l151 lab=vss}
C {capa.sym} 1800 1500 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1470 0 0 {name=l152 lab=xn}
C {lab_pin.sym} 1800 1530 0 0 {name=l153 lab=vss}
C {capa.sym} 2100 1500 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1470 0 0 {name=l154 lab=xp}
C {lab_pin.sym} 2100 1530 0 0 {name=l155 lab=vss}
C {capa.sym} 0 1800 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1770 0 0 {name=l156 lab=pf}
C {lab_pin.sym} 0 1830 0 0 {name=l157 lab=vss}
C {capa.sym} 300 1800 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1770 0 0 {name=l158 lab=nf}
C {lab_pin.sym} 300 1830 0 0 {name=l159 lab=vss}
C {capa.sym} 600 1800 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1770 0 0 {name=l160 lab=zn}
C {lab_pin.sym} 600 1830 0 0 {name=l161 lab=vss}
C {capa.sym} 900 1800 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1770 0 0 {name=l162 lab=zp}
C {lab_pin.sym} 900 1830 0 0 {name=l163 lab=vss}
