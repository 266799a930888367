core loop: phase margin of the follower loop inside rake_core

.param vcm = {vdd/2}

* c1 and its lead resistor as rake_tank draws them. The kit's mim capacitor
* drops MF in ngspice, so each unit is its own instance.
.subckt c1_load z
xc0 lead 0 sky130_fd_pr__cap_mim_m3_1 W=45.9 L=45.9 MF=1
xc1 lead 0 sky130_fd_pr__cap_mim_m3_1 W=45.9 L=45.9 MF=1
xc2 lead 0 sky130_fd_pr__cap_mim_m3_1 W=45.9 L=45.9 MF=1
xr lead z 0 sky130_fd_pr__res_high_po W=1.41 L=5.2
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
vhold hold 0 {vcm}

* rake_core joins the follower's reference to the ladder's dump bus, so a
* source in series with the vcm pin also drives x through the ladder. a copy
* with its bias off sees that path alone, and its response is taken out

* f1 (zn into c1, zp at vdd), code 1, biased and off
iib_f1c1on vdd ib_f1c1on 5u
vvcm_f1c1on vcms_f1c1on 0 {vcm}
rvcm_f1c1on vcms_f1c1on vcm_f1c1on 10
vinj_f1c1on vcm_f1c1on vp_f1c1on 0 ac 0
vdrv_f1c1on drv_f1c1on 0 {vcm}
rdrv_f1c1on drv_f1c1on in_f1c1on 20
xdut_f1c1on vdd 0 ib_f1c1on vp_f1c1on in_f1c1on vdd zn_f1c1on 0 0 0 0 0 vdd xdut_f1c1on_zpvdd xdut_f1c1on_zpvss vdd 0 rake_core
viz_f1c1on zn_f1c1on zl_f1c1on 0
xc1_f1c1on zl_f1c1on c1_load
lhold_f1c1on zl_f1c1on hold 1k
vvcm_f1c1off vcms_f1c1off 0 {vcm}
rvcm_f1c1off vcms_f1c1off vcm_f1c1off 10
vinj_f1c1off vcm_f1c1off vp_f1c1off 0 ac 0
vdrv_f1c1off drv_f1c1off 0 {vcm}
rdrv_f1c1off drv_f1c1off in_f1c1off 20
xdut_f1c1off vdd 0 0 vp_f1c1off in_f1c1off vdd zn_f1c1off 0 0 0 0 0 vdd xdut_f1c1off_zpvdd xdut_f1c1off_zpvss vdd 0 rake_core
viz_f1c1off zn_f1c1off zl_f1c1off 0
xc1_f1c1off zl_f1c1off c1_load
lhold_f1c1off zl_f1c1off hold 1k

* f1 (zn into c1, zp at vdd), code 32, biased and off
iib_f1c32on vdd ib_f1c32on 5u
vvcm_f1c32on vcms_f1c32on 0 {vcm}
rvcm_f1c32on vcms_f1c32on vcm_f1c32on 10
vinj_f1c32on vcm_f1c32on vp_f1c32on 0 ac 0
vdrv_f1c32on drv_f1c32on 0 {vcm}
rdrv_f1c32on drv_f1c32on in_f1c32on 20
xdut_f1c32on vdd 0 ib_f1c32on vp_f1c32on in_f1c32on vdd zn_f1c32on vdd 0 0 0 0 0 xdut_f1c32on_zpvdd xdut_f1c32on_zpvss vdd 0 rake_core
viz_f1c32on zn_f1c32on zl_f1c32on 0
xc1_f1c32on zl_f1c32on c1_load
lhold_f1c32on zl_f1c32on hold 1k
vvcm_f1c32off vcms_f1c32off 0 {vcm}
rvcm_f1c32off vcms_f1c32off vcm_f1c32off 10
vinj_f1c32off vcm_f1c32off vp_f1c32off 0 ac 0
vdrv_f1c32off drv_f1c32off 0 {vcm}
rdrv_f1c32off drv_f1c32off in_f1c32off 20
xdut_f1c32off vdd 0 0 vp_f1c32off in_f1c32off vdd zn_f1c32off vdd 0 0 0 0 0 xdut_f1c32off_zpvdd xdut_f1c32off_zpvss vdd 0 rake_core
viz_f1c32off zn_f1c32off zl_f1c32off 0
xc1_f1c32off zl_f1c32off c1_load
lhold_f1c32off zl_f1c32off hold 1k

* f1 (zn into c1, zp at vdd), code 63, biased and off
iib_f1c63on vdd ib_f1c63on 5u
vvcm_f1c63on vcms_f1c63on 0 {vcm}
rvcm_f1c63on vcms_f1c63on vcm_f1c63on 10
vinj_f1c63on vcm_f1c63on vp_f1c63on 0 ac 0
vdrv_f1c63on drv_f1c63on 0 {vcm}
rdrv_f1c63on drv_f1c63on in_f1c63on 20
xdut_f1c63on vdd 0 ib_f1c63on vp_f1c63on in_f1c63on vdd zn_f1c63on vdd vdd vdd vdd vdd vdd xdut_f1c63on_zpvdd xdut_f1c63on_zpvss vdd 0 rake_core
viz_f1c63on zn_f1c63on zl_f1c63on 0
xc1_f1c63on zl_f1c63on c1_load
lhold_f1c63on zl_f1c63on hold 1k
vvcm_f1c63off vcms_f1c63off 0 {vcm}
rvcm_f1c63off vcms_f1c63off vcm_f1c63off 10
vinj_f1c63off vcm_f1c63off vp_f1c63off 0 ac 0
vdrv_f1c63off drv_f1c63off 0 {vcm}
rdrv_f1c63off drv_f1c63off in_f1c63off 20
xdut_f1c63off vdd 0 0 vp_f1c63off in_f1c63off vdd zn_f1c63off vdd vdd vdd vdd vdd vdd xdut_f1c63off_zpvdd xdut_f1c63off_zpvss vdd 0 rake_core
viz_f1c63off zn_f1c63off zl_f1c63off 0
xc1_f1c63off zl_f1c63off c1_load
lhold_f1c63off zl_f1c63off hold 1k

* f2 (zp into the tank, zn at vss), code 1, biased and off
iib_f2c1on vdd ib_f2c1on 5u
vvcm_f2c1on vcms_f2c1on 0 {vcm}
rvcm_f2c1on vcms_f2c1on vcm_f2c1on 10
vinj_f2c1on vcm_f2c1on vp_f2c1on 0 ac 0
vdrv_f2c1on drv_f2c1on 0 {vcm}
rdrv_f2c1on drv_f2c1on in_f2c1on 20
xdut_f2c1on vdd 0 ib_f2c1on vp_f2c1on in_f2c1on zp_f2c1on 0 0 0 0 0 0 vdd vdd 0 xdut_f2c1on_znvdd xdut_f2c1on_znvss rake_core
viz_f2c1on zp_f2c1on zl_f2c1on 0
xtank_f2c1on zl_f2c1on hold tank
vvcm_f2c1off vcms_f2c1off 0 {vcm}
rvcm_f2c1off vcms_f2c1off vcm_f2c1off 10
vinj_f2c1off vcm_f2c1off vp_f2c1off 0 ac 0
vdrv_f2c1off drv_f2c1off 0 {vcm}
rdrv_f2c1off drv_f2c1off in_f2c1off 20
xdut_f2c1off vdd 0 0 vp_f2c1off in_f2c1off zp_f2c1off 0 0 0 0 0 0 vdd vdd 0 xdut_f2c1off_znvdd xdut_f2c1off_znvss rake_core
viz_f2c1off zp_f2c1off zl_f2c1off 0
xtank_f2c1off zl_f2c1off hold tank

* f2 (zp into the tank, zn at vss), code 32, biased and off
iib_f2c32on vdd ib_f2c32on 5u
vvcm_f2c32on vcms_f2c32on 0 {vcm}
rvcm_f2c32on vcms_f2c32on vcm_f2c32on 10
vinj_f2c32on vcm_f2c32on vp_f2c32on 0 ac 0
vdrv_f2c32on drv_f2c32on 0 {vcm}
rdrv_f2c32on drv_f2c32on in_f2c32on 20
xdut_f2c32on vdd 0 ib_f2c32on vp_f2c32on in_f2c32on zp_f2c32on 0 vdd 0 0 0 0 0 vdd 0 xdut_f2c32on_znvdd xdut_f2c32on_znvss rake_core
viz_f2c32on zp_f2c32on zl_f2c32on 0
xtank_f2c32on zl_f2c32on hold tank
vvcm_f2c32off vcms_f2c32off 0 {vcm}
rvcm_f2c32off vcms_f2c32off vcm_f2c32off 10
vinj_f2c32off vcm_f2c32off vp_f2c32off 0 ac 0
vdrv_f2c32off drv_f2c32off 0 {vcm}
rdrv_f2c32off drv_f2c32off in_f2c32off 20
xdut_f2c32off vdd 0 0 vp_f2c32off in_f2c32off zp_f2c32off 0 vdd 0 0 0 0 0 vdd 0 xdut_f2c32off_znvdd xdut_f2c32off_znvss rake_core
viz_f2c32off zp_f2c32off zl_f2c32off 0
xtank_f2c32off zl_f2c32off hold tank

* f2 (zp into the tank, zn at vss), code 63, biased and off
iib_f2c63on vdd ib_f2c63on 5u
vvcm_f2c63on vcms_f2c63on 0 {vcm}
rvcm_f2c63on vcms_f2c63on vcm_f2c63on 10
vinj_f2c63on vcm_f2c63on vp_f2c63on 0 ac 0
vdrv_f2c63on drv_f2c63on 0 {vcm}
rdrv_f2c63on drv_f2c63on in_f2c63on 20
xdut_f2c63on vdd 0 ib_f2c63on vp_f2c63on in_f2c63on zp_f2c63on 0 vdd vdd vdd vdd vdd vdd vdd 0 xdut_f2c63on_znvdd xdut_f2c63on_znvss rake_core
viz_f2c63on zp_f2c63on zl_f2c63on 0
xtank_f2c63on zl_f2c63on hold tank
vvcm_f2c63off vcms_f2c63off 0 {vcm}
rvcm_f2c63off vcms_f2c63off vcm_f2c63off 10
vinj_f2c63off vcm_f2c63off vp_f2c63off 0 ac 0
vdrv_f2c63off drv_f2c63off 0 {vcm}
rdrv_f2c63off drv_f2c63off in_f2c63off 20
xdut_f2c63off vdd 0 0 vp_f2c63off in_f2c63off zp_f2c63off 0 vdd vdd vdd vdd vdd vdd vdd 0 xdut_f2c63off_znvdd xdut_f2c63off_znvss rake_core
viz_f2c63off zp_f2c63off zl_f2c63off 0
xtank_f2c63off zl_f2c63off hold tank

.control
save v(xdut_f1c1on.x) v(vp_f1c1on) v(xdut_f1c1off.x) v(vp_f1c1off) v(xdut_f1c32on.x) v(vp_f1c32on) v(xdut_f1c32off.x) v(vp_f1c32off) v(xdut_f1c63on.x) v(vp_f1c63on) v(xdut_f1c63off.x) v(vp_f1c63off) v(xdut_f2c1on.x) v(vp_f2c1on) v(xdut_f2c1off.x) v(vp_f2c1off) v(xdut_f2c32on.x) v(vp_f2c32on) v(xdut_f2c32off.x) v(vp_f2c32off) v(xdut_f2c63on.x) v(vp_f2c63on) v(xdut_f2c63off.x) v(vp_f2c63off)
op

* series injection at the vcm pin of both copies
foreach c f1c1 f1c32 f1c63 f2c1 f2c32 f2c63
  alter vinj_{$c}on acmag = 1
  alter vinj_{$c}off acmag = 1
end
ac dec 40 100k 3g

* t = (r - r_off)/(1 - r), with r = v(x)/v(vcm) of the biased copy
foreach c f1c1 f1c32 f1c63 f2c1 f2c32 f2c63
  let r = v(xdut_{$c}on.x)/v(vp_{$c}on)
  let r_off = v(xdut_{$c}off.x)/v(vp_{$c}off)
  let t = (r - r_off)/(1 - r)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac ugf_hz when tmag=1 fall=1
  meas ac loop_phase_deg find tph at=ugf_hz
  let pm = 180 + loop_phase_deg
  echo "pm_deg = $&pm"
end
.endc
.end
