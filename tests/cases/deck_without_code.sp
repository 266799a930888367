rake-tune resonator deck that sets only the range code
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/rake_analog.spice"
.param range_code=32
.end
