rake-tune resonator AC response at the calibrated code
* rake.resonator fills in the corner's header and cells and the code
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/rake_analog.spice"

.param code=32 range_code=32
.include "$ROOT/benches/resonator_running.inc"
vvin vins 0 dc {vdd/2} ac 1
rvin vins vin 500

.control
set wr_singlescale
set wr_vecnames
ac dec 400 300k 3meg
wrdata ac.txt v(vbp) v(vlp)
.endc
.end
