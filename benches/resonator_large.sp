rake-tune resonator 200 mV transient at f0
* rake.resonator fills in the corner's header and cells, the code and the measured f0
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/rake_analog.spice"

.param code=32 range_code=32 fin=1meg tstop={30/fin}
.include "$ROOT/benches/resonator_running.inc"
vvin vins 0 sin({vdd/2} 0.2 {fin})
rvin vins vin 500

.save v(vbp) v(vlp) v(vcm) v(xip.bp) v(xip.vc1) v(xip.vc1b)
.tran 2n {tstop} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(vbp) v(vlp) v(vcm) v(xip.bp) v(xip.vc1) v(xip.vc1b)
.endc
.end
