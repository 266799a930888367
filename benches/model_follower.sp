rake-tune follower and ladder parameters for the model
* rake.modelbench fills in the corner's header and cells
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

.param code=32
.func codebit(value, place) {floor(value/2**place) - 2*floor(value/2**(place+1))}

vdd vdd 0 {vdd}
iib vdd ib 5u
vvcm vcm 0 {vdd/2}

* ladder input held at vcm as the buffer holds it; outputs into vcm through 1k, as in the noise deck
vladder in vcm dc 0 ac 0
xf vdd 0 ib vcm in zp zn b5 b4 b3 b2 b1 b0 vdd 0 vdd 0 rake_core
rzn zn zns 1k noisy=0
vzn zns vcm dc 0 ac 0
rzp zp zps 1k noisy=0
vzp zps vcm dc 0 ac 0
ix 0 xf.x dc 0 ac 0

vb5 b5 0 {codebit(code, 5)*vdd}
vb4 b4 0 {codebit(code, 4)*vdd}
vb3 b3 0 {codebit(code, 3)*vdd}
vb2 b2 0 {codebit(code, 2)*vdd}
vb1 b1 0 {codebit(code, 1)*vdd}
vb0 b0 0 {codebit(code, 0)*vdd}

.control
set wr_singlescale
set wr_vecnames

* ladder unit and switch, every leg into x
alterparam code=63
reset
alter vladder acmag=1
ac dec 1 10k 100k
wrdata ladder.txt v(in) v(xf.xladder_a4) v(xf.xladder_l5) v(xf.x) i(vladder)

* x impedance and current gain, code 32
alterparam code=32
reset
alter vladder acmag=0
alter ix acmag=1
ac dec 20 50k 10meg
wrdata follower.txt v(xf.x) i(vzn) i(vzp)

* output admittances
alter ix acmag=0
alter vzn acmag=1
alter vzp acmag=1
ac dec 20 50k 10meg
wrdata outputs.txt v(zn) i(vzn) v(zp) i(vzp)

.endc
.end
