rake-tune resonator AC response at the calibrated code with the outputs' largest loads
* rake.resonator fills in the corner's header and cells and the code
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/rake_analog.spice"

.param code=32 range_code=32
.include "$ROOT/benches/resonator_running.inc"
vvin vins 0 dc {vdd/2} ac 1
rvin vins vin 500

* 10 pF and 50 kohm to vcm on each output, 50 pF on vcm
cloadbp vbp vcm 10p
rloadbp vbp vcm 50k
cloadlp vlp vcm 10p
rloadlp vlp vcm 50k
cloadcm vcm 0 50p

.control
set wr_singlescale
set wr_vecnames
ac dec 400 300k 3meg
wrdata loaded.txt v(vbp) v(vlp)
.endc
.end
