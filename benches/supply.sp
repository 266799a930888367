rake-tune supply current, running and calibrating
.include "$ROOT/spice/rake_analog.spice"

vdd vdd 0 {vdd} ac 1
vbench vbench 0 {vdd}
iref vbench ibias 10u
ven en 0 {vdd}
vclks clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks clk 50
vvins vins 0 {vdd/2}
rvin vins vin 500
vcal cal 0 pwl(0 0 20u 0 20.002u {vdd})

* code 32, range 32
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vr5 r5 0 {vdd}
vr4 r4 0 0
vr3 r3 0 0
vr2 r2 0 0
vr1 r1 0 0
vr0 r0 0 0

* rake_analog as built, with a meter in each block's supply; an unused
* follower output is tied to its own block's meter
xbias vdd_bias 0 en ibias vcmr ready ibf1 ibf2 ibb1 ibb2 ibb3 ibvcm ibcmp cal rake_bias
xvcm vdd_vcm 0 ibvcm vcmr vcm rake_vcm
xtank vdd_tank 0 vin clk cal ready vcm bp vc1 rake_tank
xb1 vdd_b1 0 ibb1 bp vbp rake_buffer
xf1 vdd_f1 0 ibf1 vcm vbp vdd_f1 vc1 c5 c4 c3 c2 c1 c0 xf1_zpvdd xf1_zpvss vdd_f1 0 rake_core
xb2 vdd_b2 0 ibb2 vc1 vc1b rake_buffer
xf2 vdd_f2 0 ibf2 vcm vc1b bp 0 r5 r4 r3 r2 r1 r0 vdd_f2 0 xf2_znvdd xf2_znvss rake_core
xb3 vdd_b3 0 ibb3 vc1 vlp vlp rake_vlp_buffer
xhp vdd_hp 0 ready vcm vbp vbpd rake_highpass
xcmp vdd_cmp 0 ibcmp cal vcm vbpd cmpn rake_comparator
xcmpinv cmpn 0 0 vdd_cmp vdd_cmp cmp sky130_fd_sc_hd__inv_1
vbias vdd vdd_bias 0
vvcm vdd vdd_vcm 0
vtank vdd vdd_tank 0
vb1 vdd vdd_b1 0
vf1 vdd vdd_f1 0
vb2 vdd vdd_b2 0
vf2 vdd vdd_f2 0
vb3 vdd vdd_b3 0
vhp vdd vdd_hp 0
vcmp vdd vdd_cmp 0
cvbp vbp 0 1p
cvlp vlp 0 1p

.save i(vdd) v(vbp) i(vbias) i(vvcm) i(vtank) i(vb1) i(vf1) i(vb2) i(vf2) i(vb3) i(vhp) i(vcmp)
.control
tran 5n 40u 0 10n

* running: cal low, clock gated off; calibrating: clock injected, comparator on
meas tran idd_run avg i(vdd) from=10u to=20u
meas tran idd_cal avg i(vdd) from=30u to=40u
let running = -1e6*idd_run
let calibrating = -1e6*idd_cal
echo "idd_ua = $&running"
echo "idd_ua = $&calibrating"

* each block's share, running then calibrating
foreach block bias vcm tank b1 f1 b2 f2 b3 hp cmp
  meas tran block_run avg i(v$block) from=10u to=20u
  meas tran block_cal avg i(v$block) from=30u to=40u
  let share_run = 1e6*block_run
  let share_cal = 1e6*block_cal
  echo "idd_{$block}_run_ua = $&share_run"
  echo "idd_{$block}_cal_ua = $&share_cal"
end

* 1 MHz at vbp while running, with vin quiet and the clock at the pin. The
* window is 9 to 19 us, indices 1800 to 3799 of the 5 ns grid, and it ends
* 1 us early because linearize interpolates across the change to calibration.
linearize v(vbp)
let window = v(vbp)[1800,3799]
let moment = time[1800,3799]
let inphase = mean(window*cos(2*pi*1e6*moment))
let quadrature = mean(window*sin(2*pi*1e6*moment))
let spur = db(sqrt(2*(inphase^2 + quadrature^2)))
echo "spur_dbv = $&spur"

* supply ripple at 1 MHz to vbp while running
ac lin 1 1meg 1meg
let ripple = db(v(vbp))
echo "supply_gain_db = $&ripple"
.endc
.end
