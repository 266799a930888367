core loop: phase margin of the follower loop inside rake_core, at codes 1, 2, 15, 31, 32 and 63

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

.option klu

vdd vdd 0 {vdd}
vhold hold 0 {vcm}

* the ladder code of every copy, set for each case in the control section
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* rake_core joins the follower's reference to the ladder's dump bus, so a
* source in series with the vcm pin also drives x through the ladder. a copy
* with its bias off sees that path alone, and its response is taken out.
* the large inductor holds z at vcm for the operating point and is open at 1 MHz

* f1 (zn into c1, zp at vdd), biased and off
iib_f1on vdd ib_f1on 5u
vvcm_f1on vcms_f1on 0 {vcm}
rvcm_f1on vcms_f1on vcm_f1on 10
vinj_f1on vcm_f1on vp_f1on 0 ac 0
vdrv_f1on drv_f1on 0 {vcm}
rdrv_f1on drv_f1on in_f1on 20
xdut_f1on vdd 0 ib_f1on vp_f1on in_f1on vdd z_f1on b5 b4 b3 b2 b1 b0 xdut_f1on_zpvdd xdut_f1on_zpvss vdd 0 rake_core
viz_f1on z_f1on zl_f1on 0
xc1_f1on zl_f1on c1_load
lhold_f1on zl_f1on hold 1k
vvcm_f1off vcms_f1off 0 {vcm}
rvcm_f1off vcms_f1off vcm_f1off 10
vinj_f1off vcm_f1off vp_f1off 0 ac 0
vdrv_f1off drv_f1off 0 {vcm}
rdrv_f1off drv_f1off in_f1off 20
xdut_f1off vdd 0 0 vp_f1off in_f1off vdd z_f1off b5 b4 b3 b2 b1 b0 xdut_f1off_zpvdd xdut_f1off_zpvss vdd 0 rake_core
viz_f1off z_f1off zl_f1off 0
xc1_f1off zl_f1off c1_load
lhold_f1off zl_f1off hold 1k

* f2 (zp into the tank, zn at vss), biased and off
iib_f2on vdd ib_f2on 5u
vvcm_f2on vcms_f2on 0 {vcm}
rvcm_f2on vcms_f2on vcm_f2on 10
vinj_f2on vcm_f2on vp_f2on 0 ac 0
vdrv_f2on drv_f2on 0 {vcm}
rdrv_f2on drv_f2on in_f2on 20
xdut_f2on vdd 0 ib_f2on vp_f2on in_f2on z_f2on 0 b5 b4 b3 b2 b1 b0 vdd 0 xdut_f2on_znvdd xdut_f2on_znvss rake_core
viz_f2on z_f2on zl_f2on 0
xtank_f2on zl_f2on hold tank
vvcm_f2off vcms_f2off 0 {vcm}
rvcm_f2off vcms_f2off vcm_f2off 10
vinj_f2off vcm_f2off vp_f2off 0 ac 0
vdrv_f2off drv_f2off 0 {vcm}
rdrv_f2off drv_f2off in_f2off 20
xdut_f2off vdd 0 0 vp_f2off in_f2off z_f2off 0 b5 b4 b3 b2 b1 b0 vdd 0 xdut_f2off_znvdd xdut_f2off_znvss rake_core
viz_f2off z_f2off zl_f2off 0
xtank_f2off zl_f2off hold tank

.control
save v(xdut_f1on.x) v(vp_f1on) v(xdut_f1off.x) v(vp_f1off) v(xdut_f2on.x) v(vp_f2on) v(xdut_f2off.x) v(vp_f2off) v(vdd)
op
let supply = v(vdd)
set high = "$&supply"
foreach f f1 f2
  alter vinj_{$f}on acmag = 1
  alter vinj_{$f}off acmag = 1
end

foreach code 1 2 15 31 32 63
  * the code's six bits, high at vdd, onto the ladder of every copy
  let rest = $code
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    if rest >= weight
      alter vb$bit dc = $high
      let rest = rest - weight
    else
      alter vb$bit dc = 0
    end
  end

  * series injection at the vcm pin of the biased and the off copy
  ac dec 40 100k 3g
  * t = (r - r_off)/(1 - r), with r = v(x)/v(vcm) of the biased copy
  foreach f f1 f2
    let r = v(xdut_{$f}on.x)/v(vp_{$f}on)
    let r_off = v(xdut_{$f}off.x)/v(vp_{$f}off)
    let t = (r - r_off)/(1 - r)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    meas ac ugf_hz when tmag=1 fall=1
    meas ac loop_phase_deg find tph at=ugf_hz
    let pm = 180 + loop_phase_deg
    echo "pm_deg = $&pm"
  end
end
.endc
.end
