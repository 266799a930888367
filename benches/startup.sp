rake-tune start-up from enable, and from a supply ramp with en already high
.include "$ROOT/spice/rake_analog.spice"

* enable at 1 us with the supply up
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vbench ibias 10u
vens ens 0 pwl(0 0 1u 0 1.002u {vdd})
ren ens en 100
vvins vins 0 {vdd/2}
rvin vins vin 500
xip vdd 0 en ibias vin 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 vbp vlp vcm cmp ready rake_analog
cvbp vbp 0 1p
cvlp vlp 0 1p

* supply ramp from 1 us to 6 us with en tied high
vddr vddr 0 pwl(0 0 1u 0 6u {vdd})
irefr vddr ibiasr 10u
evinr vinsr 0 vddr 0 0.5
rvinr vinsr vinr 500
xipr vddr 0 vddr ibiasr vinr 0 0 vddr 0 0 0 0 0 vddr 0 0 0 0 0 vbpr vlpr vcmr cmpr readyr rake_analog
cvbpr vbpr 0 1p
cvlpr vlpr 0 1p

.save i(vdd) v(vcm) v(xip.bp) v(xip.vc1) v(vbp) v(vlp) i(vddr) v(vcmr) v(xipr.bp) v(xipr.vc1) v(vbpr) v(vlpr)
.control
set wr_singlescale
set wr_vecnames
tran 5n 20u 0 10n
wrdata startup.txt i(vdd) v(vcm) v(xip.bp) v(xip.vc1) v(vbp) v(vlp) i(vddr) v(vcmr) v(xipr.bp) v(xipr.vc1) v(vbpr) v(vlpr)
.endc
.end
