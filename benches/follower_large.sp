follower large signal: z current distortion and x swing of each follower at its own peak

.param vcm = {vdd/2}

* c1 and its lead resistor as rake_tank draws them. The kit's mim capacitor
* drops MF in ngspice, so each unit is its own instance.
.subckt c1_load z
xc0 lead 0 sky130_fd_pr__cap_mim_m3_1 W=45.9 L=45.9 MF=1
xc1 lead 0 sky130_fd_pr__cap_mim_m3_1 W=45.9 L=45.9 MF=1
xc2 lead 0 sky130_fd_pr__cap_mim_m3_1 W=45.9 L=45.9 MF=1
xr lead z 0 sky130_fd_pr__res_generic_nd W=1 L=12.5
.ends

* tank as rake_tank draws it: 20 pF to ground, 34 kohm to the input
.subckt tank z vin
xc0 z 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xc1 z 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xc2 z 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xc3 z 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xr z vin 0 sky130_fd_pr__res_high_po W=1.41 L=139.76
.ends

vdd vdd 0 {vdd}
vvcms vcms 0 {vcm}
rvcm vcms vcm 10
vhold hold 0 {vcm}

* each drive ramps up over three whole periods of a cosine, so the charge
* that it leaves on c1 averages to zero and no offset rings on the hold
vamp1 amp1 0 0.2
vamp2 amp2 0 0.26
bdrv1 drv1 0 v = {vcm} + v(amp1)*min(time/3u, 1)*cos(2*pi*1e6*time)
bdrv2 drv2 0 v = {vcm} + v(amp2)*min(time/3u, 1)*cos(2*pi*1e6*time)

* f1: v_bp through ladder 1 at the corner's code, zn into c1, zp at vdd
iib1 vdd ib1 5u
rdrv1 drv1 in1 20
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xf1 vdd 0 ib1 vcm in1 vdd z1 c5 c4 c3 c2 c1 c0 xf1_zpvdd xf1_zpvss vdd 0 rake_core
viz1 z1 zl1 0
xc1 zl1 c1_load
lhold1 zl1 hold 1k

* f2: v_c1 through ladder 2 at range 32, zp into the tank, zn at vss
iib2 vdd ib2 5u
rdrv2 drv2 in2 20
xf2 vdd 0 ib2 vcm in2 z2 0 vdd 0 0 0 0 0 vdd 0 xf2_znvdd xf2_znvss rake_core
viz2 z2 zl2 0
xtank zl2 hold tank

.control
set wr_singlescale
set wr_vecnames
save i(viz1) i(viz2) v(xf1.x) v(xf2.x) v(vcm)

* calibrated code and peaks of the resonator at each corner: v_bp at the top
* of the gain row (212 mV) into f1, and v_c1 = v_bp times w0 c beta2 r2 into f2
op
let supply = @vdd[dc]
let temperature = @rvcm[temp]
let code = 33
let ratio = 1.30
if supply < 1.7
  if temperature > 75
    let code = 56
    let ratio = 1.71
  else
    let code = 49
    let ratio = 1.56
  end
end
if supply > 1.9
  let code = 18
  let ratio = 0.96
end
let bit = 32
let rest = code
foreach name c5 c4 c3 c2 c1 c0
  let level = 0
  if rest >= bit
    let level = supply
    let rest = rest - bit
  end
  alter v$name dc = $&level
  let bit = bit/2
end
let peak = 0.212*ratio
alter vamp1 dc = 0.212
alter vamp2 dc = $&peak
echo "code = $&code"
let drive_mv = 1e3*peak
echo "f2_drive_mv = $&drive_mv"

tran 2n 10u 0 5n
wrdata follower_large.txt i(viz1) i(viz2) v(xf1.x) v(xf2.x) v(vcm)
.endc
.end
