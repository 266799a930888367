* rake_analog: every analog block of rake-tune

.subckt rake_analog vdd vss en ibias vin clk cal c5 c4 c3 c2 c1 c0 r5 r4 r3 r2 r1 r0
+ vbp vlp vcm cmp ready

* bias, vcm and tank
xbias vdd vss en ibias vcmr ready ibf1 ibf2 ibb1 ibb2 ibb3 ibvcm ibcmp cal rake_bias
xvcm vdd vss ibvcm vcmr vcm rake_vcm
xtank vdd vss vin clk cal ready vcm bp vc1 rake_tank

* gyrator: f1 sources into c1, f2 sinks from the tank
xb1 vdd vss ibb1 bp vbp rake_buffer
xf1 vdd vss ibf1 vcm vbp vdd vc1 c5 c4 c3 c2 c1 c0 xf1_zpvdd xf1_zpvss vdd vss rake_core
xb2 vdd vss ibb2 vc1 vc1b rake_buffer
xf2 vdd vss ibf2 vcm vc1b bp vss r5 r4 r3 r2 r1 r0 vdd vss xf2_znvdd xf2_znvss rake_core

* lowpass output
xb3 vdd vss ibb3 vc1 vlp vlp rake_vlp_buffer

* phase detector, ac coupled, powered only while calibrating
xhp vdd vss ready vcm vbp vbpd rake_highpass
xcmp vdd vss ibcmp cal vcm vbpd cmpn rake_comparator
xcmpinv cmpn vss vss vdd vdd cmp sky130_fd_sc_hd__inv_1
.ends rake_analog
