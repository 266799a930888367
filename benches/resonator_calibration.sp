rake-tune resonator calibration from enable
* rake.resonator fills in the corner's header and cells. A run by hand sets SIGNOFF_HEADER,
* SIGNOFF_NETLIST and ROOT in the environment and links build/logic/rake_cal into its folder.
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/rake_analog.spice"

.param range_code=32 tenable=1u tfirst=0.5u tclk=1u tstop=132u
.func codebit(value, place) {floor(value/2**place) - 2*floor(value/2**(place+1))}

vsupply vdd 0 {vdd}
iref vdd ibias 10u
xip vdd 0 en ibias vin clk cal c5 c4 c3 c2 c1 c0 r5 r4 r3 r2 r1 r0 vbp vlp vcm cmp ready rake_analog
vr5 r5 0 {codebit(range_code, 5)*vdd}
vr4 r4 0 {codebit(range_code, 4)*vdd}
vr3 r3 0 {codebit(range_code, 3)*vdd}
vr2 r2 0 {codebit(range_code, 2)*vdd}
vr1 r1 0 {codebit(range_code, 1)*vdd}
vr0 r0 0 {codebit(range_code, 0)*vdd}

* enable and clock with real edges and source resistance
ven ens 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd})
ren ens en 100
vclk clks 0 pulse(0 {vdd} {tfirst} 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
vvin vins 0 {vdd/2}
rvin vins vin 500

* calibration logic
aadc [cmp ready en clk] [dcmp dready den dclk] adcbridge
.model adcbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
alogic [dcmp dready den dclk] [dsat ddone dc5 dc4 dc3 dc2 dc1 dc0 dcal] rakecal
.model rakecal d_cosim simulation="ivlng" sim_args=["rake_cal"]
adac [dsat ddone dc5 dc4 dc3 dc2 dc1 dc0 dcal] [sat done c5 c4 c3 c2 c1 c0 cal] dacbridge
.model dacbridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

.option klu
.save v(en) v(done) v(sat) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vbp) v(vcm) v(xip.vbpd)
.tran 25n {tstop} 0 25n
.control
* ngspice lowers trtol to 1 for any deck with A devices; xtrtol restores the plain deck's 7
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(en) v(done) v(sat) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vbp) v(vcm) v(xip.vbpd)
.endc
.end
