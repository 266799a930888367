follower loop: phase margin, x resistance, current gain and lag of rake_follower

.param vcm = {vdd/2}

* c1 with its lead resistor
.subckt c1_load z
xc z lead sky130_fd_pr__cap_mim_m3_1 W=25.05 L=25.05 MF=10
xr lead 0 0 sky130_fd_pr__res_high_po W=1.41 L=3.14
.ends

* tank: 20 pF to ground, 34 kohm to the input
.subckt tank z vin
xc z 0 sky130_fd_pr__cap_mim_m3_1 W=31.45 L=31.45 MF=10
xr z vin 0 sky130_fd_pr__res_high_po W=1.41 L=147
.ends

vdd vdd 0 {vdd}
vhold hold 0 {vcm}

* the large inductor holds zn at vcm for the operating point and carries its
* offset current, and is open at 1 MHz
* f1 (zn into c1, zp at vdd), code 1
vsup_f1c1 vdd vdd_f1c1 0
iib_f1c1 vdd ib_f1c1 5u
vvcm_f1c1 vcms_f1c1 0 {vcm}
rvcm_f1c1 vcms_f1c1 vcm_f1c1 10
vinj_f1c1 vcm_f1c1 vp_f1c1 0 ac 0
vdrv_f1c1 drv_f1c1 0 {vcm} ac 0
rdrv_f1c1 drv_f1c1 in_f1c1 20
xlad_f1c1 vdd 0 in_f1c1 x_f1c1 vcm_f1c1 0 0 0 0 0 vdd rake_ladder
vix_f1c1 x_f1c1 xd_f1c1 0
xdut_f1c1 vdd_f1c1 0 ib_f1c1 vp_f1c1 xd_f1c1 vdd_f1c1 zn_f1c1 rake_follower
viz_f1c1 zn_f1c1 zl_f1c1 0
xc1_f1c1 zl_f1c1 c1_load
lhold_f1c1 zl_f1c1 hold 1k

* f1 (zn into c1, zp at vdd), code 32
vsup_f1c32 vdd vdd_f1c32 0
iib_f1c32 vdd ib_f1c32 5u
vvcm_f1c32 vcms_f1c32 0 {vcm}
rvcm_f1c32 vcms_f1c32 vcm_f1c32 10
vinj_f1c32 vcm_f1c32 vp_f1c32 0 ac 0
vdrv_f1c32 drv_f1c32 0 {vcm} ac 0
rdrv_f1c32 drv_f1c32 in_f1c32 20
xlad_f1c32 vdd 0 in_f1c32 x_f1c32 vcm_f1c32 vdd 0 0 0 0 0 rake_ladder
vix_f1c32 x_f1c32 xd_f1c32 0
xdut_f1c32 vdd_f1c32 0 ib_f1c32 vp_f1c32 xd_f1c32 vdd_f1c32 zn_f1c32 rake_follower
viz_f1c32 zn_f1c32 zl_f1c32 0
xc1_f1c32 zl_f1c32 c1_load
lhold_f1c32 zl_f1c32 hold 1k

* f1 (zn into c1, zp at vdd), code 63
vsup_f1c63 vdd vdd_f1c63 0
iib_f1c63 vdd ib_f1c63 5u
vvcm_f1c63 vcms_f1c63 0 {vcm}
rvcm_f1c63 vcms_f1c63 vcm_f1c63 10
vinj_f1c63 vcm_f1c63 vp_f1c63 0 ac 0
vdrv_f1c63 drv_f1c63 0 {vcm} ac 0
rdrv_f1c63 drv_f1c63 in_f1c63 20
xlad_f1c63 vdd 0 in_f1c63 x_f1c63 vcm_f1c63 vdd vdd vdd vdd vdd vdd rake_ladder
vix_f1c63 x_f1c63 xd_f1c63 0
xdut_f1c63 vdd_f1c63 0 ib_f1c63 vp_f1c63 xd_f1c63 vdd_f1c63 zn_f1c63 rake_follower
viz_f1c63 zn_f1c63 zl_f1c63 0
xc1_f1c63 zl_f1c63 c1_load
lhold_f1c63 zl_f1c63 hold 1k

* f2 (zp into the tank, zn at vss), code 1
vsup_f2c1 vdd vdd_f2c1 0
iib_f2c1 vdd ib_f2c1 5u
vvcm_f2c1 vcms_f2c1 0 {vcm}
rvcm_f2c1 vcms_f2c1 vcm_f2c1 10
vinj_f2c1 vcm_f2c1 vp_f2c1 0 ac 0
vdrv_f2c1 drv_f2c1 0 {vcm} ac 0
rdrv_f2c1 drv_f2c1 in_f2c1 20
xlad_f2c1 vdd 0 in_f2c1 x_f2c1 vcm_f2c1 0 0 0 0 0 vdd rake_ladder
vix_f2c1 x_f2c1 xd_f2c1 0
xdut_f2c1 vdd_f2c1 0 ib_f2c1 vp_f2c1 xd_f2c1 zp_f2c1 0 rake_follower
viz_f2c1 zp_f2c1 zl_f2c1 0
xtank_f2c1 zl_f2c1 hold tank

* f2 (zp into the tank, zn at vss), code 32
vsup_f2c32 vdd vdd_f2c32 0
iib_f2c32 vdd ib_f2c32 5u
vvcm_f2c32 vcms_f2c32 0 {vcm}
rvcm_f2c32 vcms_f2c32 vcm_f2c32 10
vinj_f2c32 vcm_f2c32 vp_f2c32 0 ac 0
vdrv_f2c32 drv_f2c32 0 {vcm} ac 0
rdrv_f2c32 drv_f2c32 in_f2c32 20
xlad_f2c32 vdd 0 in_f2c32 x_f2c32 vcm_f2c32 vdd 0 0 0 0 0 rake_ladder
vix_f2c32 x_f2c32 xd_f2c32 0
xdut_f2c32 vdd_f2c32 0 ib_f2c32 vp_f2c32 xd_f2c32 zp_f2c32 0 rake_follower
viz_f2c32 zp_f2c32 zl_f2c32 0
xtank_f2c32 zl_f2c32 hold tank

* f2 (zp into the tank, zn at vss), code 63
vsup_f2c63 vdd vdd_f2c63 0
iib_f2c63 vdd ib_f2c63 5u
vvcm_f2c63 vcms_f2c63 0 {vcm}
rvcm_f2c63 vcms_f2c63 vcm_f2c63 10
vinj_f2c63 vcm_f2c63 vp_f2c63 0 ac 0
vdrv_f2c63 drv_f2c63 0 {vcm} ac 0
rdrv_f2c63 drv_f2c63 in_f2c63 20
xlad_f2c63 vdd 0 in_f2c63 x_f2c63 vcm_f2c63 vdd vdd vdd vdd vdd vdd rake_ladder
vix_f2c63 x_f2c63 xd_f2c63 0
xdut_f2c63 vdd_f2c63 0 ib_f2c63 vp_f2c63 xd_f2c63 zp_f2c63 0 rake_follower
viz_f2c63 zp_f2c63 zl_f2c63 0
xtank_f2c63 zl_f2c63 hold tank

* z and x held, 0 into x, code 32
vsup_lo vdd vdd_lo 0
iib_lo vdd ib_lo 5u
vvcm_lo vcms_lo 0 {vcm}
rvcm_lo vcms_lo vcm_lo 10
vinj_lo vcm_lo vp_lo 0 ac 0
vdrv_lo drv_lo 0 {vcm} ac 0
rdrv_lo drv_lo in_lo 20
xlad_lo vdd 0 in_lo x_lo vcm_lo vdd 0 0 0 0 0 rake_ladder
vix_lo x_lo xd_lo 0
xdut_lo vdd_lo 0 ib_lo vp_lo xd_lo zp_lo zn_lo rake_follower
vzp_lo zp_lo 0 {vcm-0.4} ac 0
vzn_lo zn_lo 0 {vcm-0.4} ac 0
iix_lo 0 x_lo 0

* z and x held, 0 into x, code 32
vsup_mid vdd vdd_mid 0
iib_mid vdd ib_mid 5u
vvcm_mid vcms_mid 0 {vcm}
rvcm_mid vcms_mid vcm_mid 10
vinj_mid vcm_mid vp_mid 0 ac 0
vdrv_mid drv_mid 0 {vcm} ac 0
rdrv_mid drv_mid in_mid 20
xlad_mid vdd 0 in_mid x_mid vcm_mid vdd 0 0 0 0 0 rake_ladder
vix_mid x_mid xd_mid 0
xdut_mid vdd_mid 0 ib_mid vp_mid xd_mid zp_mid zn_mid rake_follower
vzp_mid zp_mid 0 {vcm} ac 0
vzn_mid zn_mid 0 {vcm} ac 0
iix_mid 0 x_mid 0

* z and x held, 0 into x, code 32
vsup_hi vdd vdd_hi 0
iib_hi vdd ib_hi 5u
vvcm_hi vcms_hi 0 {vcm}
rvcm_hi vcms_hi vcm_hi 10
vinj_hi vcm_hi vp_hi 0 ac 0
vdrv_hi drv_hi 0 {vcm} ac 0
rdrv_hi drv_hi in_hi 20
xlad_hi vdd 0 in_hi x_hi vcm_hi vdd 0 0 0 0 0 rake_ladder
vix_hi x_hi xd_hi 0
xdut_hi vdd_hi 0 ib_hi vp_hi xd_hi zp_hi zn_hi rake_follower
vzp_hi zp_hi 0 {vcm+0.4} ac 0
vzn_hi zn_hi 0 {vcm+0.4} ac 0
iix_hi 0 x_hi 0

* z and x held, 40u into x, code 32
vsup_sink vdd vdd_sink 0
iib_sink vdd ib_sink 5u
vvcm_sink vcms_sink 0 {vcm}
rvcm_sink vcms_sink vcm_sink 10
vinj_sink vcm_sink vp_sink 0 ac 0
vdrv_sink drv_sink 0 {vcm} ac 0
rdrv_sink drv_sink in_sink 20
xlad_sink vdd 0 in_sink x_sink vcm_sink vdd 0 0 0 0 0 rake_ladder
vix_sink x_sink xd_sink 0
xdut_sink vdd_sink 0 ib_sink vp_sink xd_sink zp_sink zn_sink rake_follower
vzp_sink zp_sink 0 {vcm} ac 0
vzn_sink zn_sink 0 {vcm} ac 0
iix_sink 0 x_sink 40u

* z and x held, -40u into x, code 32
vsup_source vdd vdd_source 0
iib_source vdd ib_source 5u
vvcm_source vcms_source 0 {vcm}
rvcm_source vcms_source vcm_source 10
vinj_source vcm_source vp_source 0 ac 0
vdrv_source drv_source 0 {vcm} ac 0
rdrv_source drv_source in_source 20
xlad_source vdd 0 in_source x_source vcm_source vdd 0 0 0 0 0 rake_ladder
vix_source x_source xd_source 0
xdut_source vdd_source 0 ib_source vp_source xd_source zp_source zn_source rake_follower
vzp_source zp_source 0 {vcm} ac 0
vzn_source zn_source 0 {vcm} ac 0
iix_source 0 x_source -40u

.control
save v(x_f1c1) v(vp_f1c1) i(vix_f1c1) v(x_f1c32) v(vp_f1c32) i(vix_f1c32) v(x_f1c63) v(vp_f1c63) i(vix_f1c63) v(x_f2c1) v(vp_f2c1) i(vix_f2c1) v(x_f2c32) v(vp_f2c32) i(vix_f2c32) v(x_f2c63) v(vp_f2c63) i(vix_f2c63) i(viz_f1c1) i(viz_f1c32) i(viz_f1c63) i(viz_f2c1) i(viz_f2c32) i(viz_f2c63) i(vsup_f2c32) i(vix_lo) i(vzn_lo) i(vzp_lo) i(vix_mid) i(vzn_mid) i(vzp_mid) i(vix_hi) i(vzn_hi) i(vzp_hi) i(vix_sink) i(vzn_sink) i(vzp_sink) i(vix_source) i(vzn_source) i(vzp_source)
op
let idd = 1e6*i(vsup_f2c32)
let offset = 1e6*i(viz_f1c32)
echo "idd_ua = $&idd"
echo "offset_zn_ua = $&offset"

* x current range: error of each output at +-40 uA, offset removed
let error = 0
foreach c sink source
  let dx = i(vix_$c) - i(vix_mid)
  let ezn = abs(i(vzn_$c) - i(vzn_mid) - dx)/abs(dx)
  let ezp = abs(i(vzp_mid) - i(vzp_$c) - dx)/abs(dx)
  if ezn > error
    let error = ezn
  end
  if ezp > error
    let error = ezp
  end
end
let error = 100*error
echo "range_err_pct = $&error"

* loop gain by series injection at the ota reference input, so that
* t = v(x)/(v(vp) - v(x)) with the loop closed
foreach c f1c1 f1c32 f1c63 f2c1 f2c32 f2c63
  alter vinj_$c acmag = 1
end
ac dec 40 100k 3g
foreach c f1c1 f1c32 f1c63 f2c1 f2c32 f2c63
  let t = v(x_$c)/(v(vp_$c) - v(x_$c))
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac ugf_hz when tmag=1 fall=1
  meas ac loop_phase_deg find tph at=ugf_hz
  let pm = 180 + loop_phase_deg
  echo "pm_deg = $&pm"
end

* x resistance, current gain and lag at 1 MHz, from the ladder drive
foreach c f1c1 f1c32 f1c63 f2c1 f2c32 f2c63
  alter vinj_$c acmag = 0
  alter vdrv_$c acmag = 1
end
ac lin 3 0.999e6 1.001e6
foreach c f1c1 f1c32 f1c63
  let rx = (v(x_$c) - v(vp_$c))/i(vix_$c)
  let gain = i(viz_$c)/i(vix_$c)
  let rx_mag = mag(rx)
  let rx_phase = 180/pi*ph(rx)
  let gain_mag = mag(gain)
  let gain_lag = -180/pi*ph(gain)
  meas ac rx_ohm find rx_mag at=1e6
  meas ac rx_deg find rx_phase at=1e6
  meas ac gain_zn find gain_mag at=1e6
  meas ac lag_zn_deg find gain_lag at=1e6
end
foreach c f2c1 f2c32 f2c63
  let gain = -i(viz_$c)/i(vix_$c)
  let gain_mag = mag(gain)
  let gain_lag = -180/pi*ph(gain)
  meas ac gain_zp find gain_mag at=1e6
  meas ac lag_zp_deg find gain_lag at=1e6
end

* z resistance at vcm and vcm +- 0.4 V, from 1 kHz
foreach c lo mid hi
  alter vzn_$c acmag = 1
end
ac lin 3 0.999e3 1.001e3
foreach c lo mid hi
  let rout = 1e-6/mag(i(vzn_$c))
  meas ac rout_zn_mohm find rout at=1e3
  alter vzn_$c acmag = 0
  alter vzp_$c acmag = 1
end
ac lin 3 0.999e3 1.001e3
foreach c lo mid hi
  let rout = 1e-6/mag(i(vzp_$c))
  meas ac rout_zp_mohm find rout at=1e3
end

* power-down
alter iib_f2c32 dc = 0
op
let idd_off = 1e6*i(vsup_f2c32)
echo "idd_off_ua = $&idd_off"
.endc
.end
