rake-tune resonator noise at the calibrated code and f0 before calibration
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
noise v(vbp) vvin dec 50 100k 10meg
setplot noise1
wrdata noise.txt onoise_spectrum

* code 32, where the search starts
alterparam code=32
reset
ac dec 400 200k 5meg
wrdata precal.txt v(vbp)
.endc
.end
