v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=ready}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vcm}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=in}
C {opin.sym} -300 -140 0 0 {name=p4 lab=out}
T {vbp reaches the comparator through C0 and R0 to R3 hold its input at vcm, so the DC at vbp stays off the detector. tau is 2.5 us: 3.6 deg of lead at 1 MHz, and a code step's DC change has fallen to 2 % by the deciding vote. MS empties C0 until ready, while the tank holds vbp at vcm, so calibration starts from vcm and the running filter sees no load} -300 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=44.72 L=44.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=in}
T {4 pF, bottom plate on the driven vbp side} 25 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R0 W=0.35 L=168.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=r1}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=vss}
T {625 kohm in four 156 kohm segments, narrowest drawn width for area} 325 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R1 W=0.35 L=168.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l6 lab=r1}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=r2}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
T {as R0} 525 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R2 W=0.35 L=168.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=r2}
C {lab_pin.sym} 700 30 0 1 {name=l10 lab=r3}
C {lab_pin.sym} 680 0 0 0 {name=l11 lab=vss}
T {as R0} 725 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R3 W=0.35 L=168.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l12 lab=r3}
C {lab_pin.sym} 900 30 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
T {as R0} 925 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 270 0 1 {name=l15 lab=out}
C {lab_pin.sym} 0 330 0 1 {name=l16 lab=vss}
T {wire load: out to the comparator's gates} 25 290 0 0 0.2 0.2 {}
C {capa.sym} 200 300 0 0 {name=Cw_r1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 270 0 1 {name=l17 lab=r1}
C {lab_pin.sym} 200 330 0 1 {name=l18 lab=vss}
C {capa.sym} 300 300 0 0 {name=Cw_r2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 270 0 1 {name=l19 lab=r2}
C {lab_pin.sym} 300 330 0 1 {name=l20 lab=vss}
C {capa.sym} 400 300 0 0 {name=Cw_r3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 270 0 1 {name=l21 lab=r3}
C {lab_pin.sym} 400 330 0 1 {name=l22 lab=vss}
T {wire loads between segments} 425 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MS L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 1220 30 0 1 {name=l24 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=ready}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=vdd}
T {lvt: on at vcm at ss_cold, 0.2 us with C0} 1260 40 0 0 0.2 0.2 {}
C {capa.sym} 500 300 0 0 {name=Cw_in m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 270 0 1 {name=l27 lab=in}
C {lab_pin.sym} 500 330 0 1 {name=l28 lab=vss}
C {capa.sym} 600 300 0 0 {name=Cw_vcm m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 270 0 1 {name=l29 lab=vcm}
C {lab_pin.sym} 600 330 0 1 {name=l30 lab=vss}
C {capa.sym} 700 300 0 0 {name=Cw_ready m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 270 0 1 {name=l31 lab=ready}
C {lab_pin.sym} 700 330 0 1 {name=l32 lab=vss}
