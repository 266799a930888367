rake-tune buffer parameters for the model, each buffer with the load it drives
* rake.modelbench fills in the corner's header and cells
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

vdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vready ready 0 {vdd}

* b1 drives ladder 1 and the detector's high-pass
iib1 vdd ib1 5u
vin1 in1 0 dc {vdd/2} ac 1
xb1 vdd 0 ib1 in1 out1 rake_buffer
iibf1 vdd ibf1 5u
xf1 vdd 0 ibf1 vcm out1 vdd zn1 vdd 0 0 0 0 0 xf1_zpvdd xf1_zpvss vdd 0 rake_core
vzn1 zn1 vcm 0
xhp vdd 0 ready vcm out1 hp rake_highpass

* b2 drives ladder 2 at range code 32
iib2 vdd ib2 5u
vin2 in2 0 dc {vdd/2} ac 1
xb2 vdd 0 ib2 in2 out2 rake_buffer
iibf2 vdd ibf2 5u
xf2 vdd 0 ibf2 vcm out2 zp2 0 vdd 0 0 0 0 0 vdd 0 xf2_znvdd xf2_znvss rake_core
vzp2 vcm zp2 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 50k 10meg
wrdata buffer.txt v(in1) v(out1) i(vin1) v(hp) v(in2) v(out2) i(vin2)
.endc
.end
