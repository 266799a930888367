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

xip vdd 0 en ibias vin clk cal c5 c4 c3 c2 c1 c0 r5 r4 r3 r2 r1 r0 vbp vlp vcm cmp ready rake_analog
cvbp vbp 0 1p
cvlp vlp 0 1p

.save i(vdd) v(vbp)
.control
tran 5n 40u 0 10n

* running: cal low, clock gated off; calibrating: clock injected, comparator on
meas tran idd_run avg i(vdd) from=10u to=20u
meas tran idd_cal avg i(vdd) from=30u to=40u
let running = -1e6*idd_run
let calibrating = -1e6*idd_cal
echo "idd_ua = $&running"
echo "idd_ua = $&calibrating"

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
