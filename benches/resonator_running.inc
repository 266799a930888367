* rake-tune resonator in its running state: supply, bias, rake_analog, the range pins and the
* calibrated code, vin selected and the clock idle. Included by the AC, noise, 200 mV and overload
* decks, which set .param code and range_code and drive vins themselves.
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

* calibrated code, vin selected, clock idle
vc5 c5 0 {codebit(code, 5)*vdd}
vc4 c4 0 {codebit(code, 4)*vdd}
vc3 c3 0 {codebit(code, 3)*vdd}
vc2 c2 0 {codebit(code, 2)*vdd}
vc1 c1 0 {codebit(code, 1)*vdd}
vc0 c0 0 {codebit(code, 0)*vdd}
vcal cal 0 0
ven en 0 {vdd}
vclk clk 0 0
