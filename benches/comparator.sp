rake_comparator delay, offset, supply current and power-down

vsupply vdd 0 {vdd}
vmeter vdd vdut 0
vhalf half 0 {vdd/2}
ibias vdd ib 5u

* en low to 0.4 us, then high with a 1 ns edge
ven enable 0 pwl(0 0 0.4u 0 0.401u {vdd})
ren enable en 100

* inp at mid-supply through 10 ohm, inn through 1 kohm
rinp half inp 10
vramp step half pwl(0 -10m 1u -10m 3u 10m)
vsine drive step sin(0 0.2 1meg 3.2u 0 180)
rinn drive inn 1k

xdut vdut 0 ib en inp inn out rake_comparator
xload out 0 0 vdd vdd logic sky130_fd_sc_hd__inv_1

.control
save v(out) v(inp) v(inn) v(half) v(en) i(vmeter)
tran 0.1n 4.3u 0 0.1n

* power-down
meas tran off_idd avg i(vmeter) from=0.2u to=0.39u
meas tran out_off find v(out) at=0.39u
let off_idd_ua = 1e6 * off_idd
echo "off_idd_ua = $&off_idd_ua"
echo "out_off = $&out_off"

* wake-up with inn 10 mV below inp
meas tran t_en when v(en)=v(half) rise=1
meas tran t_wake when v(out)=v(half) rise=1 from=0.4u
let wake_ns = 1e9 * (t_wake - t_en)
echo "wake_ns = $&wake_ns"

* offset from the slow ramp, 10 mV/us
meas tran t_flip when v(out)=v(half) fall=1 from=1u to=3u
meas tran v_flip find v(inn) at=t_flip
meas tran v_ref find v(inp) at=t_flip
let offset_mv = 1e3 * (v_flip - v_ref)
echo "offset_mv = $&offset_mv"

* delay for a 200 mV peak sine, rising output near 3.2 and 4.2 us, falling near 3.7 us
let diff = v(inn) - v(inp)
meas tran in_rise when diff=0 cross=1 from=3.15u to=3.3u
meas tran out_rise when v(out)=v(half) rise=1 from=3.15u to=3.4u
meas tran in_fall when diff=0 cross=1 from=3.6u to=3.8u
meas tran out_fall when v(out)=v(half) fall=1 from=3.6u to=3.9u
meas tran in_rise2 when diff=0 cross=1 from=4.1u to=4.3u
meas tran out_rise2 when v(out)=v(half) rise=1 from=4.1u to=4.3u
let rise_ns = 1e9 * (out_rise - in_rise)
let fall_ns = 1e9 * (out_fall - in_fall)
let rise2_ns = 1e9 * (out_rise2 - in_rise2)
echo "delay_ns = $&rise_ns"
echo "delay_ns = $&fall_ns"
echo "delay_ns = $&rise2_ns"

* enabled supply current over one period
meas tran idd avg i(vmeter) from=3.21u to=4.21u
let idd_ua = 1e6 * idd
echo "idd_ua = $&idd_ua"
.endc
.end
