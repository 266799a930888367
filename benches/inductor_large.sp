rake-tune gyrator net lead at 1 MHz, 200 mV peak at the tank

.param b5=0 b4=1 b3=0 b2=0 b1=0 b0=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iref vbench ibias 10u
ven en 0 {vdd}
vcal cal 0 0
vclk clk 0 0
vvins vins0 0 dc {vdd/2} ac 1
vamplitude amplitude 0 1m
* the sine rises over 5 us, so the tank starts without an overshoot
bsine vins vins0 v = v(amplitude)*min(time/5u, 1)*sin(2*pi*1e6*time)
rvin vins vin 500

vc5 c5 0 {b5*vdd}
vc4 c4 0 {b4*vdd}
vc3 c3 0 {b3*vdd}
vc2 c2 0 {b2*vdd}
vc1 c1 0 {b1*vdd}
vc0 c0 0 {b0*vdd}
vr5 r5 0 {vdd}
vr4 r4 0 0
vr3 r3 0 0
vr2 r2 0 0
vr1 r1 0 0
vr0 r0 0 0

* rake_analog as built, with a current probe between f2 and the tank
xbias vdd 0 en ibias vcmr ready ibf1 ibf2 ibb1 ibb2 ibb3 ibvcm ibcmp cal rake_bias
xvcm vdd 0 ibvcm vcmr vcm rake_vcm
xtank vdd 0 vin clk cal ready vcm bp vc1 rake_tank
xb1 vdd 0 ibb1 bp vbp rake_buffer
xf1 vdd 0 ibf1 vcm vbp vdd vc1 c5 c4 c3 c2 c1 c0 xf1_zpvdd xf1_zpvss vdd 0 rake_core
xb2 vdd 0 ibb2 vc1 vc1b rake_buffer
xf2 vdd 0 ibf2 vcm vc1b zl 0 r5 r4 r3 r2 r1 r0 vdd 0 xf2_znvdd xf2_znvss rake_core
vprobe bp zl 0
xb3 vdd 0 ibb3 vc1 vlp vlp rake_vlp_buffer
xhp vdd 0 ready vcm vbp vbpd rake_highpass
xcmp vdd 0 ibcmp cal vcm vbpd cmpn rake_comparator
xcmpinv cmpn 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) v(bp) v(vbp) v(vc1)

* The drive is sized from the ac gain at 1 MHz for 200 mV peak at bp, and held
* 0.1 vdd inside the rails, so a code far from the corner's own may read lower.

* code 17, the ff_cold code
alterparam b5=0
alterparam b4=1
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=1
reset
ac lin 1 1meg 1meg
let peak = 0.2/mag(v(bp))
if peak > 0.45*@vdd[dc]
  let peak = 0.45*@vdd[dc]
end
alter vamplitude dc = $&peak
tran 2n 25u 0 5n
wrdata lead17.txt i(vprobe) v(bp) v(vbp)

* code 32, the tt code
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
ac lin 1 1meg 1meg
let peak = 0.2/mag(v(bp))
if peak > 0.45*@vdd[dc]
  let peak = 0.45*@vdd[dc]
end
alter vamplitude dc = $&peak
tran 2n 25u 0 5n
wrdata lead32.txt i(vprobe) v(bp) v(vbp)

* code 58, the slow corners' code. Where 200 mV at bp would put more than
* 400 mV on C1 at 1 MHz (tt and ff_cold), the case lies outside the buffers'
* range and is not run; the ratio is written for the post script either way.
alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=0
alterparam b1=1
alterparam b0=0
reset
ac lin 3 0.998meg 1meg
let ratio = mag(v(vc1))/mag(v(bp))
wrdata ratio58.txt ratio
ac lin 1 1meg 1meg
let ratio = mag(v(vc1))/mag(v(bp))
if ratio <= 2
  let peak = 0.2/mag(v(bp))
  if peak > 0.45*@vdd[dc]
    let peak = 0.45*@vdd[dc]
  end
  alter vamplitude dc = $&peak
  tran 2n 25u 0 5n
  wrdata lead58.txt i(vprobe) v(bp) v(vbp)
end
.endc
.end
