rake-tune noise densities for the model: follower, buffer and vcm driver, biased by rake_bias
* rake.modelbench fills in the corner's header and cells
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

.param code=32
.func codebit(value, place) {floor(value/2**place) - 2*floor(value/2**(place+1))}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
iref vdd ibias 10u
xbias vdd 0 en ibias vcmr ready ibf1 ibf2 ibb1 ibb2 ibb3 ibvcm ibcmp cal rake_bias
xvcm vdd 0 ibvcm vcmr vcm rake_vcm
vhold hold 0 {vdd/2}

* follower at the measured code, ladder input held; outputs sensed across noiseless 1k
vladder in hold dc 0 ac 1
xf vdd 0 ibf1 hold in zp zn b5 b4 b3 b2 b1 b0 vdd 0 vdd 0 rake_core
rzn zn zns 1k noisy=0
vzn zns hold 0
rzp zp zps 1k noisy=0
vzp zps hold 0
vb5 b5 0 {codebit(code, 5)*vdd}
vb4 b4 0 {codebit(code, 4)*vdd}
vb3 b3 0 {codebit(code, 3)*vdd}
vb2 b2 0 {codebit(code, 2)*vdd}
vb1 b1 0 {codebit(code, 1)*vdd}
vb0 b0 0 {codebit(code, 0)*vdd}

* b1 with ladder 1 and the high-pass as its load
vbuffer bin 0 dc {vdd/2} ac 1
xb1 vdd 0 ibb1 bin bout rake_buffer
xl1 vdd 0 ibf2 hold bout vdd zl1 vdd 0 0 0 0 0 xl1_zpvdd xl1_zpvss vdd 0 rake_core
vzl1 zl1 hold 0
xhp vdd 0 ready hold bout hp rake_highpass

* vcm driver with both dump buses' current
cload vcm 0 2p
idump vcm 0 20u

.control
set wr_singlescale
set wr_vecnames
noise v(zn, hold) vladder dec 20 50k 10meg
setplot previous
wrdata noise_zn.txt onoise_spectrum
noise v(zp, hold) vladder dec 20 50k 10meg
setplot previous
wrdata noise_zp.txt onoise_spectrum
noise v(bout) vbuffer dec 20 50k 10meg
setplot previous
wrdata noise_buffer.txt inoise_spectrum
noise v(vcm) vladder dec 20 50k 10meg
setplot previous
wrdata noise_vcm.txt onoise_spectrum

* every leg into x, where the amplifier's input noise meets the ladder's largest conductance
alterparam code=63
reset
noise v(zn, hold) vladder dec 20 50k 10meg
setplot previous
wrdata noise_zn_full.txt onoise_spectrum
noise v(zp, hold) vladder dec 20 50k 10meg
setplot previous
wrdata noise_zp_full.txt onoise_spectrum
.endc
.end
