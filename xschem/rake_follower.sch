v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=ib}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=vcm}
C {iopin.sym} 0 -220 0 0 {name=p5 lab=x}
C {opin.sym} 0 -200 0 0 {name=p6 lab=zp}
C {opin.sym} 0 -180 0 0 {name=p7 lab=zn}
C {iopin.sym} 0 -160 0 0 {name=p8 lab=vddzp}
C {iopin.sym} 0 -140 0 0 {name=p9 lab=vsszp}
C {iopin.sym} 0 -120 0 0 {name=p10 lab=vddzn}
C {iopin.sym} 0 -100 0 0 {name=p11 lab=vsszn}
T {rails of the zp copy and the zn path: an unused one is left open, so it idles at zero and its gates float off a and b} 40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB0 L=1.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {ib diode at 5 uA, l 1.2 um for match} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB1 L=1.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {w: 5 uA pmos bias} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB2 L=1.2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vcp}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {w: 2.5 uA fold cascode bias} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB3 L=1.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=vfp}
C {lab_pin.sym} 1420 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
T {w: 5 uA class-ab bias} 1460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MT L=1.2 W=8 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1820 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
T {w: 20 uA tail, slew left to the cascode} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MBP L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 2180 0 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=vdd}
T {pmos diode at 5 uA} 2260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MB4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2620 30 0 1 {name=l26 lab=vcn}
C {lab_pin.sym} 2580 0 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 2620 0 0 1 {name=l28 lab=vdd}
T {w: 5 uA nmos cascode bias} 2660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MB5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l30 lab=vfn}
C {lab_pin.sym} 2980 0 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 3020 0 0 1 {name=l32 lab=vdd}
T {w: 5 uA class-ab bias} 3060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 250 0 0 {name=MCP2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 280 0 1 {name=l34 lab=qp}
C {lab_pin.sym} 180 250 0 0 {name=l35 lab=vcp}
C {lab_pin.sym} 220 250 0 1 {name=l36 lab=vdd}
T {sets 0.25 V under the fold sources} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MCP1 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l37 lab=qp}
C {lab_pin.sym} 620 280 0 1 {name=l38 lab=vcp}
C {lab_pin.sym} 580 250 0 0 {name=l39 lab=vcp}
C {lab_pin.sym} 620 250 0 1 {name=l40 lab=vdd}
T {replica of fold cascode, half width at half current} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=MCN2 L=4 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l41 lab=qn}
C {lab_pin.sym} 1020 280 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 980 250 0 0 {name=l43 lab=vcn}
C {lab_pin.sym} 1020 250 0 1 {name=l44 lab=vss}
T {sets 0.25 V cascode headroom} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 250 0 0 {name=MCN1 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l45 lab=vcn}
C {lab_pin.sym} 1420 280 0 1 {name=l46 lab=qn}
C {lab_pin.sym} 1380 250 0 0 {name=l47 lab=vcn}
C {lab_pin.sym} 1420 250 0 1 {name=l48 lab=vss}
T {replica of output cascode} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 250 0 0 {name=MFNB1 L=0.5 W=1.34 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l49 lab=vfn1}
C {lab_pin.sym} 1820 280 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1780 250 0 0 {name=l51 lab=vfn1}
C {lab_pin.sym} 1820 250 0 1 {name=l52 lab=vss}
T {l as the output pair, w sets 15 uA quiescent} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 250 0 0 {name=MFNB2 L=0.35 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l53 lab=vfn}
C {lab_pin.sym} 2220 280 0 1 {name=l54 lab=vfn1}
C {lab_pin.sym} 2180 250 0 0 {name=l55 lab=vfn}
C {lab_pin.sym} 2220 250 0 1 {name=l56 lab=vss}
T {replica of class-ab nmos} 2260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 250 0 0 {name=MFPB1 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2620 280 0 1 {name=l58 lab=vfp1}
C {lab_pin.sym} 2580 250 0 0 {name=l59 lab=vfp1}
C {lab_pin.sym} 2620 250 0 1 {name=l60 lab=vdd}
T {l as the output pair, w sets 15 uA quiescent} 2660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 250 0 0 {name=MFPB2 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l61 lab=vfp1}
C {lab_pin.sym} 3020 280 0 1 {name=l62 lab=vfp}
C {lab_pin.sym} 2980 250 0 0 {name=l63 lab=vfp}
C {lab_pin.sym} 3020 250 0 1 {name=l64 lab=vfp1}
T {replica of class-ab pmos} 3060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MT0 L=1.2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l65 lab=tail0}
C {lab_pin.sym} 220 530 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=vss}
T {w: 20 uA preamplifier tail for noise} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MA1 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l69 lab=n0d}
C {lab_pin.sym} 620 530 0 1 {name=l70 lab=tail0}
C {lab_pin.sym} 580 500 0 0 {name=l71 lab=x}
C {lab_pin.sym} 620 500 0 1 {name=l72 lab=vss}
T {lvt, wide: input noise at high codes} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MA2 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l73 lab=n0}
C {lab_pin.sym} 1020 530 0 1 {name=l74 lab=tail0}
C {lab_pin.sym} 980 500 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 1020 500 0 1 {name=l76 lab=vss}
T {matched to MA1} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=ML1 L=1 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1420 530 0 1 {name=l78 lab=n0d}
C {lab_pin.sym} 1380 500 0 0 {name=l79 lab=n0d}
C {lab_pin.sym} 1420 500 0 1 {name=l80 lab=vdd}
T {w: tail headroom at 1.62 V, l 1 for speed} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=ML2 L=1 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1820 530 0 1 {name=l82 lab=n0}
C {lab_pin.sym} 1780 500 0 0 {name=l83 lab=n0d}
C {lab_pin.sym} 1820 500 0 1 {name=l84 lab=vdd}
T {matched to ML1} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 500 0 0 {name=RZ0 W=0.69 L=15.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 470 0 0 {name=l85 lab=n0}
C {lab_pin.sym} 2200 530 0 0 {name=l86 lab=r0}
C {lab_pin.sym} 2180 500 0 0 {name=l87 lab=vss}
T {first zero, margin at ff_cold} 2260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 500 0 0 {name=C0 model=cap_mim_m3_1 W=35.7 L=35.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 470 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2600 530 0 0 {name=l89 lab=r0}
T {first integrator, scaled with the preamplifier gm} 2660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 500 0 0 {name=M1 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l90 lab=f1}
C {lab_pin.sym} 3020 530 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 2980 500 0 0 {name=l92 lab=n0}
C {lab_pin.sym} 3020 500 0 1 {name=l93 lab=vss}
T {lvt: input range at 1.62 V} 3060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 750 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l94 lab=f2}
C {lab_pin.sym} 220 780 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 180 750 0 0 {name=l96 lab=n0d}
C {lab_pin.sym} 220 750 0 1 {name=l97 lab=vss}
T {lvt: input range at 1.62 V} 260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MP3 L=0.5 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 620 780 0 1 {name=l99 lab=f1}
C {lab_pin.sym} 580 750 0 0 {name=l100 lab=pb}
C {lab_pin.sym} 620 750 0 1 {name=l101 lab=vdd}
T {w: fold source, 5 uA to cascode} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=MP4 L=0.5 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1020 780 0 1 {name=l103 lab=f2}
C {lab_pin.sym} 980 750 0 0 {name=l104 lab=pb}
C {lab_pin.sym} 1020 750 0 1 {name=l105 lab=vdd}
T {w: fold source, 5 uA to cascode} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 750 0 0 {name=MP5 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 720 0 1 {name=l106 lab=f1}
C {lab_pin.sym} 1420 780 0 1 {name=l107 lab=al}
C {lab_pin.sym} 1380 750 0 0 {name=l108 lab=vcp}
C {lab_pin.sym} 1420 750 0 1 {name=l109 lab=vdd}
T {cascode, bias from output replica} 1460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 750 0 0 {name=MP6 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l110 lab=f2}
C {lab_pin.sym} 1820 780 0 1 {name=l111 lab=a}
C {lab_pin.sym} 1780 750 0 0 {name=l112 lab=vcp}
C {lab_pin.sym} 1820 750 0 1 {name=l113 lab=vdd}
T {cascode, bias from output replica} 1860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 750 0 0 {name=MFPL L=0.35 W=9.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 720 0 1 {name=l114 lab=al}
C {lab_pin.sym} 2220 780 0 1 {name=l115 lab=bl}
C {lab_pin.sym} 2180 750 0 0 {name=l116 lab=vfp}
C {lab_pin.sym} 2220 750 0 1 {name=l117 lab=al}
T {matches MFP} 2260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 750 0 0 {name=MFNL L=0.35 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 720 0 1 {name=l118 lab=al}
C {lab_pin.sym} 2620 780 0 1 {name=l119 lab=bl}
C {lab_pin.sym} 2580 750 0 0 {name=l120 lab=vfn}
C {lab_pin.sym} 2620 750 0 1 {name=l121 lab=vss}
T {matches MFN} 2660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 750 0 0 {name=MFP L=0.35 W=9.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l122 lab=a}
C {lab_pin.sym} 3020 780 0 1 {name=l123 lab=b}
C {lab_pin.sym} 2980 750 0 0 {name=l124 lab=vfp}
C {lab_pin.sym} 3020 750 0 1 {name=l125 lab=a}
T {w: cascode current at iq} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MFN L=0.35 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l126 lab=a}
C {lab_pin.sym} 220 1030 0 1 {name=l127 lab=b}
C {lab_pin.sym} 180 1000 0 0 {name=l128 lab=vfn}
C {lab_pin.sym} 220 1000 0 1 {name=l129 lab=vss}
T {w: cascode current at iq} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MN7 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l130 lab=bl}
C {lab_pin.sym} 620 1030 0 1 {name=l131 lab=s7}
C {lab_pin.sym} 580 1000 0 0 {name=l132 lab=vcn}
C {lab_pin.sym} 620 1000 0 1 {name=l133 lab=vss}
T {cascode, bias from output replica} 660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MN8 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l134 lab=b}
C {lab_pin.sym} 1020 1030 0 1 {name=l135 lab=s8}
C {lab_pin.sym} 980 1000 0 0 {name=l136 lab=vcn}
C {lab_pin.sym} 1020 1000 0 1 {name=l137 lab=vss}
T {cascode, bias from output replica} 1060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MN9 L=1.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l138 lab=s7}
C {lab_pin.sym} 1420 1030 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l140 lab=bl}
C {lab_pin.sym} 1420 1000 0 1 {name=l141 lab=vss}
T {w: 5 uA mirror} 1460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MN10 L=1.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l142 lab=s8}
C {lab_pin.sym} 1820 1030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1780 1000 0 0 {name=l144 lab=bl}
C {lab_pin.sym} 1820 1000 0 1 {name=l145 lab=vss}
T {w: 5 uA mirror} 1860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1000 0 0 {name=MPO L=0.5 W=42 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2220 1030 0 1 {name=l147 lab=po}
C {lab_pin.sym} 2180 1000 0 0 {name=l148 lab=a}
C {lab_pin.sym} 2220 1000 0 1 {name=l149 lab=vdd}
T {w: vdsat under the cascode at 45 uA peaks} 2260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1000 0 0 {name=MPCO L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l150 lab=po}
C {lab_pin.sym} 2620 1030 0 1 {name=l151 lab=x}
C {lab_pin.sym} 2580 1000 0 0 {name=l152 lab=vcpo}
C {lab_pin.sym} 2620 1000 0 1 {name=l153 lab=vdd}
T {l 1 um for z resistance} 2660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1000 0 0 {name=MNO L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l154 lab=no}
C {lab_pin.sym} 3020 1030 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2980 1000 0 0 {name=l156 lab=b}
C {lab_pin.sym} 3020 1000 0 1 {name=l157 lab=vss}
T {w: gm as MPO at 15 uA} 3060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1250 0 0 {name=MNCO L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1220 0 1 {name=l158 lab=x}
C {lab_pin.sym} 220 1280 0 1 {name=l159 lab=no}
C {lab_pin.sym} 180 1250 0 0 {name=l160 lab=vcn}
C {lab_pin.sym} 220 1250 0 1 {name=l161 lab=vss}
T {l 1 um for z resistance} 260 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1250 0 0 {name=MPZ L=0.5 W=42 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l162 lab=vddzp}
C {lab_pin.sym} 620 1280 0 1 {name=l163 lab=pz}
C {lab_pin.sym} 580 1250 0 0 {name=l164 lab=a}
C {lab_pin.sym} 620 1250 0 1 {name=l165 lab=vdd}
T {as MPO, for copy match} 660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1250 0 0 {name=MPCZ L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 1 {name=l166 lab=pz}
C {lab_pin.sym} 1020 1280 0 1 {name=l167 lab=zp}
C {lab_pin.sym} 980 1250 0 0 {name=l168 lab=vcpo}
C {lab_pin.sym} 1020 1250 0 1 {name=l169 lab=vdd}
T {l 1 um for z resistance} 1060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1250 0 0 {name=MNZ L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 1 {name=l170 lab=nz}
C {lab_pin.sym} 1420 1280 0 1 {name=l171 lab=vsszp}
C {lab_pin.sym} 1380 1250 0 0 {name=l172 lab=b}
C {lab_pin.sym} 1420 1250 0 1 {name=l173 lab=vss}
T {as MNO, for copy match} 1460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1250 0 0 {name=MNCZ L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l174 lab=zp}
C {lab_pin.sym} 1820 1280 0 1 {name=l175 lab=nz}
C {lab_pin.sym} 1780 1250 0 0 {name=l176 lab=vcn}
C {lab_pin.sym} 1820 1250 0 1 {name=l177 lab=vss}
T {l 1 um for z resistance} 1860 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1250 0 0 {name=MPM L=0.5 W=42 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1220 0 1 {name=l178 lab=vddzn}
C {lab_pin.sym} 2220 1280 0 1 {name=l179 lab=pm}
C {lab_pin.sym} 2180 1250 0 0 {name=l180 lab=a}
C {lab_pin.sym} 2220 1250 0 1 {name=l181 lab=vdd}
T {as MPO, for copy match} 2260 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1250 0 0 {name=MPCM L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1220 0 1 {name=l182 lab=pm}
C {lab_pin.sym} 2620 1280 0 1 {name=l183 lab=dn}
C {lab_pin.sym} 2580 1250 0 0 {name=l184 lab=vcpo}
C {lab_pin.sym} 2620 1250 0 1 {name=l185 lab=vdd}
T {l 1 um for z resistance} 2660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1250 0 0 {name=MNM L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1220 0 1 {name=l186 lab=nm}
C {lab_pin.sym} 3020 1280 0 1 {name=l187 lab=vsszn}
C {lab_pin.sym} 2980 1250 0 0 {name=l188 lab=b}
C {lab_pin.sym} 3020 1250 0 1 {name=l189 lab=vss}
T {as MNO, for copy match} 3060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=MNCM L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l190 lab=dp}
C {lab_pin.sym} 220 1530 0 1 {name=l191 lab=nm}
C {lab_pin.sym} 180 1500 0 0 {name=l192 lab=vcn}
C {lab_pin.sym} 220 1500 0 1 {name=l193 lab=vss}
T {l 1 um for z resistance} 260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=MND L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l194 lab=nd}
C {lab_pin.sym} 620 1530 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 580 1500 0 0 {name=l196 lab=dn}
C {lab_pin.sym} 620 1500 0 1 {name=l197 lab=vss}
T {lvt, a third of MPD: like mirrors, headroom under zn} 660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MNDC L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l198 lab=dn}
C {lab_pin.sym} 1020 1530 0 1 {name=l199 lab=nd}
C {lab_pin.sym} 980 1500 0 0 {name=l200 lab=vcn}
C {lab_pin.sym} 1020 1500 0 1 {name=l201 lab=vss}
T {low-voltage cascode, 40 uA range} 1060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1500 0 0 {name=MNE L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l202 lab=ne}
C {lab_pin.sym} 1420 1530 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1380 1500 0 0 {name=l204 lab=dn}
C {lab_pin.sym} 1420 1500 0 1 {name=l205 lab=vss}
T {matched to MND} 1460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1500 0 0 {name=MNEC L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l206 lab=zn}
C {lab_pin.sym} 1820 1530 0 1 {name=l207 lab=ne}
C {lab_pin.sym} 1780 1500 0 0 {name=l208 lab=vcn}
C {lab_pin.sym} 1820 1500 0 1 {name=l209 lab=vss}
T {l 1 um for z resistance} 1860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1500 0 0 {name=MPD L=1 W=36 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 2220 1530 0 1 {name=l211 lab=pd}
C {lab_pin.sym} 2180 1500 0 0 {name=l212 lab=dp}
C {lab_pin.sym} 2220 1500 0 1 {name=l213 lab=vdd}
T {l 1 um: like MND, moderate inversion at the peaks} 2260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1500 0 0 {name=MPDC L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 1 {name=l214 lab=pd}
C {lab_pin.sym} 2620 1530 0 1 {name=l215 lab=dp}
C {lab_pin.sym} 2580 1500 0 0 {name=l216 lab=vcpo}
C {lab_pin.sym} 2620 1500 0 1 {name=l217 lab=vdd}
T {low-voltage cascode, 40 uA range} 2660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1500 0 0 {name=MPE L=1 W=36 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 3020 1530 0 1 {name=l219 lab=pe}
C {lab_pin.sym} 2980 1500 0 0 {name=l220 lab=dp}
C {lab_pin.sym} 3020 1500 0 1 {name=l221 lab=vdd}
T {matched to MPD} 3060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1750 0 0 {name=MPEC L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1720 0 1 {name=l222 lab=pe}
C {lab_pin.sym} 220 1780 0 1 {name=l223 lab=zn}
C {lab_pin.sym} 180 1750 0 0 {name=l224 lab=vcpo}
C {lab_pin.sym} 220 1750 0 1 {name=l225 lab=vdd}
T {l 1 um for z resistance} 260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1750 0 0 {name=RZ1 W=0.69 L=9.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1720 0 0 {name=l226 lab=a}
C {lab_pin.sym} 600 1780 0 0 {name=l227 lab=ra}
C {lab_pin.sym} 580 1750 0 0 {name=l228 lab=vss}
T {second zero below crossover} 660 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1750 0 0 {name=CC1 model=cap_mim_m3_1 W=53 L=53 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1000 1780 0 0 {name=l230 lab=ra}
T {second integrator, sets margin and x impedance} 1060 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1750 0 0 {name=RZ2 W=0.69 L=9.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1720 0 0 {name=l231 lab=b}
C {lab_pin.sym} 1400 1780 0 0 {name=l232 lab=rb}
C {lab_pin.sym} 1380 1750 0 0 {name=l233 lab=vss}
T {second zero below crossover} 1460 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1750 0 0 {name=CC2 model=cap_mim_m3_1 W=53 L=53 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1720 0 0 {name=l234 lab=rb}
C {lab_pin.sym} 1800 1780 0 0 {name=l235 lab=vss}
T {second integrator, sets margin and x impedance} 1860 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MB2B L=1.2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l320 lab=vcpo}
C {lab_pin.sym} 20 3330 0 1 {name=l321 lab=vss}
C {lab_pin.sym} -20 3300 0 0 {name=l322 lab=ib}
C {lab_pin.sym} 20 3300 0 1 {name=l323 lab=vss}
T {w: 2.5 uA output cascode bias} 60 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3300 0 0 {name=MCQ2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 420 3330 0 1 {name=l325 lab=qq}
C {lab_pin.sym} 380 3300 0 0 {name=l326 lab=vcpo}
C {lab_pin.sym} 420 3300 0 1 {name=l327 lab=vdd}
T {w: 0.4 V under the output pmos, 60 uA at x} 460 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3300 0 0 {name=MCQ1 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=l328 lab=qq}
C {lab_pin.sym} 820 3330 0 1 {name=l329 lab=vcpo}
C {lab_pin.sym} 780 3300 0 0 {name=l330 lab=vcpo}
C {lab_pin.sym} 820 3300 0 1 {name=l331 lab=vdd}
T {replica of output cascode, half width at half current} 860 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1750 0 0 {name=RCX W=1.41 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1720 0 0 {name=l332 lab=x}
C {lab_pin.sym} 2200 1780 0 0 {name=l333 lab=cxr}
C {lab_pin.sym} 2180 1750 0 0 {name=l334 lab=vss}
T {zero above the x pole, 3 kohm} 2260 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1750 0 0 {name=CX model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1720 0 0 {name=l335 lab=cxr}
C {lab_pin.sym} 2600 1780 0 0 {name=l336 lab=vss}
T {x capacitance: crossover held over the codes} 2660 1690 0 0 0.2 0.2 {}
