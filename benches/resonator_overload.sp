rake-tune resonator recovery from a 400 mV overload at f0
* rake.resonator fills in the corner's header and cells, the code and the measured f0
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/rake_analog.spice"

.param code=32 range_code=32 fin=1meg tover={10/fin} tstop={30/fin}
.include "$ROOT/benches/resonator_running.inc"
* 400 mV peak for ten periods, then the 200 mV of the plain transient
* the step falls on a zero crossing, so vin itself never jumps
bvin vins 0 v = {vdd/2} + (time < {tover} ? 0.4 : 0.2)*sin(2*pi*{fin}*time)
rvin vins vin 500

.save v(vbp)
.tran 2n {tstop} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(vbp)
.endc
.end
