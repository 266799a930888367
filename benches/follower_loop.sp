follower loop: phase margin, x resistance, current gain and lag of the follower inside rake_core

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


.option klu

vdd vdd 0 {vdd}
vhold hold 0 {vcm}

* rake_core joins the follower's reference to the ladder's dump bus, so a
* source in series with the vcm pin also drives x through the ladder. a copy
* with its bias off sees that path alone, and its response is taken out.
* a test current into x of the biased copy gives the x impedance and the
* current gain, with the ladder's own output admittance in parallel.
* the large inductor holds z at vcm for the operating point and is open at 1 MHz

* f1 (zn into c1, zp at vdd), code 1, biased and off
iib_f1c1on vdd ib_f1c1on 5u
vvcm_f1c1on vcms_f1c1on 0 {vcm}
rvcm_f1c1on vcms_f1c1on vcm_f1c1on 10
vinj_f1c1on vcm_f1c1on vp_f1c1on 0 ac 0
vdrv_f1c1on drv_f1c1on 0 {vcm}
rdrv_f1c1on drv_f1c1on in_f1c1on 20
xdut_f1c1on vdd 0 ib_f1c1on vp_f1c1on in_f1c1on vdd z_f1c1on 0 0 0 0 0 vdd xdut_f1c1on_zpvdd xdut_f1c1on_zpvss vdd 0 rake_core
viz_f1c1on z_f1c1on zl_f1c1on 0
xc1_f1c1on zl_f1c1on c1_load
lhold_f1c1on zl_f1c1on hold 1k
itest_f1c1on 0 xdut_f1c1on.x dc 0 ac 0
vvcm_f1c1off vcms_f1c1off 0 {vcm}
rvcm_f1c1off vcms_f1c1off vcm_f1c1off 10
vinj_f1c1off vcm_f1c1off vp_f1c1off 0 ac 0
vdrv_f1c1off drv_f1c1off 0 {vcm}
rdrv_f1c1off drv_f1c1off in_f1c1off 20
xdut_f1c1off vdd 0 0 vp_f1c1off in_f1c1off vdd z_f1c1off 0 0 0 0 0 vdd xdut_f1c1off_zpvdd xdut_f1c1off_zpvss vdd 0 rake_core
viz_f1c1off z_f1c1off zl_f1c1off 0
xc1_f1c1off zl_f1c1off c1_load
lhold_f1c1off zl_f1c1off hold 1k

* f1 (zn into c1, zp at vdd), code 32, biased and off
iib_f1c32on vdd ib_f1c32on 5u
vvcm_f1c32on vcms_f1c32on 0 {vcm}
rvcm_f1c32on vcms_f1c32on vcm_f1c32on 10
vinj_f1c32on vcm_f1c32on vp_f1c32on 0 ac 0
vdrv_f1c32on drv_f1c32on 0 {vcm}
rdrv_f1c32on drv_f1c32on in_f1c32on 20
xdut_f1c32on vdd 0 ib_f1c32on vp_f1c32on in_f1c32on vdd z_f1c32on vdd 0 0 0 0 0 xdut_f1c32on_zpvdd xdut_f1c32on_zpvss vdd 0 rake_core
viz_f1c32on z_f1c32on zl_f1c32on 0
xc1_f1c32on zl_f1c32on c1_load
lhold_f1c32on zl_f1c32on hold 1k
itest_f1c32on 0 xdut_f1c32on.x dc 0 ac 0
vvcm_f1c32off vcms_f1c32off 0 {vcm}
rvcm_f1c32off vcms_f1c32off vcm_f1c32off 10
vinj_f1c32off vcm_f1c32off vp_f1c32off 0 ac 0
vdrv_f1c32off drv_f1c32off 0 {vcm}
rdrv_f1c32off drv_f1c32off in_f1c32off 20
xdut_f1c32off vdd 0 0 vp_f1c32off in_f1c32off vdd z_f1c32off vdd 0 0 0 0 0 xdut_f1c32off_zpvdd xdut_f1c32off_zpvss vdd 0 rake_core
viz_f1c32off z_f1c32off zl_f1c32off 0
xc1_f1c32off zl_f1c32off c1_load
lhold_f1c32off zl_f1c32off hold 1k

* f1 (zn into c1, zp at vdd), code 63, biased and off
iib_f1c63on vdd ib_f1c63on 5u
vvcm_f1c63on vcms_f1c63on 0 {vcm}
rvcm_f1c63on vcms_f1c63on vcm_f1c63on 10
vinj_f1c63on vcm_f1c63on vp_f1c63on 0 ac 0
vdrv_f1c63on drv_f1c63on 0 {vcm}
rdrv_f1c63on drv_f1c63on in_f1c63on 20
xdut_f1c63on vdd 0 ib_f1c63on vp_f1c63on in_f1c63on vdd z_f1c63on vdd vdd vdd vdd vdd vdd xdut_f1c63on_zpvdd xdut_f1c63on_zpvss vdd 0 rake_core
viz_f1c63on z_f1c63on zl_f1c63on 0
xc1_f1c63on zl_f1c63on c1_load
lhold_f1c63on zl_f1c63on hold 1k
itest_f1c63on 0 xdut_f1c63on.x dc 0 ac 0
vvcm_f1c63off vcms_f1c63off 0 {vcm}
rvcm_f1c63off vcms_f1c63off vcm_f1c63off 10
vinj_f1c63off vcm_f1c63off vp_f1c63off 0 ac 0
vdrv_f1c63off drv_f1c63off 0 {vcm}
rdrv_f1c63off drv_f1c63off in_f1c63off 20
xdut_f1c63off vdd 0 0 vp_f1c63off in_f1c63off vdd z_f1c63off vdd vdd vdd vdd vdd vdd xdut_f1c63off_zpvdd xdut_f1c63off_zpvss vdd 0 rake_core
viz_f1c63off z_f1c63off zl_f1c63off 0
xc1_f1c63off zl_f1c63off c1_load
lhold_f1c63off zl_f1c63off hold 1k

* f2 (zp into the tank, zn at vss), code 1, biased and off
iib_f2c1on vdd ib_f2c1on 5u
vvcm_f2c1on vcms_f2c1on 0 {vcm}
rvcm_f2c1on vcms_f2c1on vcm_f2c1on 10
vinj_f2c1on vcm_f2c1on vp_f2c1on 0 ac 0
vdrv_f2c1on drv_f2c1on 0 {vcm}
rdrv_f2c1on drv_f2c1on in_f2c1on 20
xdut_f2c1on vdd 0 ib_f2c1on vp_f2c1on in_f2c1on z_f2c1on 0 0 0 0 0 0 vdd vdd 0 xdut_f2c1on_znvdd xdut_f2c1on_znvss rake_core
viz_f2c1on z_f2c1on zl_f2c1on 0
xtank_f2c1on zl_f2c1on hold tank
itest_f2c1on 0 xdut_f2c1on.x dc 0 ac 0
vvcm_f2c1off vcms_f2c1off 0 {vcm}
rvcm_f2c1off vcms_f2c1off vcm_f2c1off 10
vinj_f2c1off vcm_f2c1off vp_f2c1off 0 ac 0
vdrv_f2c1off drv_f2c1off 0 {vcm}
rdrv_f2c1off drv_f2c1off in_f2c1off 20
xdut_f2c1off vdd 0 0 vp_f2c1off in_f2c1off z_f2c1off 0 0 0 0 0 0 vdd vdd 0 xdut_f2c1off_znvdd xdut_f2c1off_znvss rake_core
viz_f2c1off z_f2c1off zl_f2c1off 0
xtank_f2c1off zl_f2c1off hold tank

* f2 (zp into the tank, zn at vss), code 32, biased and off
vsup_f2c32on vdd vdd_f2c32on 0
iib_f2c32on vdd ib_f2c32on 5u
vvcm_f2c32on vcms_f2c32on 0 {vcm}
rvcm_f2c32on vcms_f2c32on vcm_f2c32on 10
vinj_f2c32on vcm_f2c32on vp_f2c32on 0 ac 0
vdrv_f2c32on drv_f2c32on 0 {vcm}
rdrv_f2c32on drv_f2c32on in_f2c32on 20
xdut_f2c32on vdd_f2c32on 0 ib_f2c32on vp_f2c32on in_f2c32on z_f2c32on 0 vdd 0 0 0 0 0 vdd_f2c32on 0 xdut_f2c32on_znvdd xdut_f2c32on_znvss rake_core
viz_f2c32on z_f2c32on zl_f2c32on 0
xtank_f2c32on zl_f2c32on hold tank
itest_f2c32on 0 xdut_f2c32on.x dc 0 ac 0
vsup_f2c32off vdd vdd_f2c32off 0
vvcm_f2c32off vcms_f2c32off 0 {vcm}
rvcm_f2c32off vcms_f2c32off vcm_f2c32off 10
vinj_f2c32off vcm_f2c32off vp_f2c32off 0 ac 0
vdrv_f2c32off drv_f2c32off 0 {vcm}
rdrv_f2c32off drv_f2c32off in_f2c32off 20
xdut_f2c32off vdd_f2c32off 0 0 vp_f2c32off in_f2c32off z_f2c32off 0 vdd 0 0 0 0 0 vdd_f2c32off 0 xdut_f2c32off_znvdd xdut_f2c32off_znvss rake_core
viz_f2c32off z_f2c32off zl_f2c32off 0
xtank_f2c32off zl_f2c32off hold tank

* f2 (zp into the tank, zn at vss), code 63, biased and off
iib_f2c63on vdd ib_f2c63on 5u
vvcm_f2c63on vcms_f2c63on 0 {vcm}
rvcm_f2c63on vcms_f2c63on vcm_f2c63on 10
vinj_f2c63on vcm_f2c63on vp_f2c63on 0 ac 0
vdrv_f2c63on drv_f2c63on 0 {vcm}
rdrv_f2c63on drv_f2c63on in_f2c63on 20
xdut_f2c63on vdd 0 ib_f2c63on vp_f2c63on in_f2c63on z_f2c63on 0 vdd vdd vdd vdd vdd vdd vdd 0 xdut_f2c63on_znvdd xdut_f2c63on_znvss rake_core
viz_f2c63on z_f2c63on zl_f2c63on 0
xtank_f2c63on zl_f2c63on hold tank
itest_f2c63on 0 xdut_f2c63on.x dc 0 ac 0
vvcm_f2c63off vcms_f2c63off 0 {vcm}
rvcm_f2c63off vcms_f2c63off vcm_f2c63off 10
vinj_f2c63off vcm_f2c63off vp_f2c63off 0 ac 0
vdrv_f2c63off drv_f2c63off 0 {vcm}
rdrv_f2c63off drv_f2c63off in_f2c63off 20
xdut_f2c63off vdd 0 0 vp_f2c63off in_f2c63off z_f2c63off 0 vdd vdd vdd vdd vdd vdd vdd 0 xdut_f2c63off_znvdd xdut_f2c63off_znvss rake_core
viz_f2c63off z_f2c63off zl_f2c63off 0
xtank_f2c63off zl_f2c63off hold tank

* z and x held at vcm - 0.4 V, 0 into x, code 32
iib_lo vdd ib_lo 5u
vvcm_lo vcms_lo 0 {vcm}
rvcm_lo vcms_lo vcm_lo 10
vdrv_lo drv_lo 0 {vcm}
rdrv_lo drv_lo in_lo 20
xdut_lo vdd 0 ib_lo vcm_lo in_lo zp_lo zn_lo vdd 0 0 0 0 0 vdd 0 vdd 0 rake_core
vzp_lo zp_lo 0 {vcm-0.4} ac 0
vzn_lo zn_lo 0 {vcm-0.4} ac 0
iix_lo 0 xdut_lo.x 0

* z and x held at vcm, 0 into x, code 32
iib_mid vdd ib_mid 5u
vvcm_mid vcms_mid 0 {vcm}
rvcm_mid vcms_mid vcm_mid 10
vdrv_mid drv_mid 0 {vcm}
rdrv_mid drv_mid in_mid 20
xdut_mid vdd 0 ib_mid vcm_mid in_mid zp_mid zn_mid vdd 0 0 0 0 0 vdd 0 vdd 0 rake_core
vzp_mid zp_mid 0 {vcm} ac 0
vzn_mid zn_mid 0 {vcm} ac 0
iix_mid 0 xdut_mid.x 0

* z and x held at vcm + 0.4 V, 0 into x, code 32
iib_hi vdd ib_hi 5u
vvcm_hi vcms_hi 0 {vcm}
rvcm_hi vcms_hi vcm_hi 10
vdrv_hi drv_hi 0 {vcm}
rdrv_hi drv_hi in_hi 20
xdut_hi vdd 0 ib_hi vcm_hi in_hi zp_hi zn_hi vdd 0 0 0 0 0 vdd 0 vdd 0 rake_core
vzp_hi zp_hi 0 {vcm+0.4} ac 0
vzn_hi zn_hi 0 {vcm+0.4} ac 0
iix_hi 0 xdut_hi.x 0

* z held at vcm, 40 uA into x, code 32
iib_sink vdd ib_sink 5u
vvcm_sink vcms_sink 0 {vcm}
rvcm_sink vcms_sink vcm_sink 10
vdrv_sink drv_sink 0 {vcm}
rdrv_sink drv_sink in_sink 20
xdut_sink vdd 0 ib_sink vcm_sink in_sink zp_sink zn_sink vdd 0 0 0 0 0 vdd 0 vdd 0 rake_core
vzp_sink zp_sink 0 {vcm} ac 0
vzn_sink zn_sink 0 {vcm} ac 0
iix_sink 0 xdut_sink.x 40u

* z held at vcm, 40 uA out of x, code 32
iib_source vdd ib_source 5u
vvcm_source vcms_source 0 {vcm}
rvcm_source vcms_source vcm_source 10
vdrv_source drv_source 0 {vcm}
rdrv_source drv_source in_source 20
xdut_source vdd 0 ib_source vcm_source in_source zp_source zn_source vdd 0 0 0 0 0 vdd 0 vdd 0 rake_core
vzp_source zp_source 0 {vcm} ac 0
vzn_source zn_source 0 {vcm} ac 0
iix_source 0 xdut_source.x -40u

* z held at vcm - 0.4 V, zp driven, code 32
iib_plo vdd ib_plo 5u
vvcm_plo vcms_plo 0 {vcm}
rvcm_plo vcms_plo vcm_plo 10
vdrv_plo drv_plo 0 {vcm}
rdrv_plo drv_plo in_plo 20
xdut_plo vdd 0 ib_plo vcm_plo in_plo zp_plo zn_plo vdd 0 0 0 0 0 vdd 0 vdd 0 rake_core
vzp_plo zp_plo 0 {vcm-0.4} ac 0
vzn_plo zn_plo 0 {vcm-0.4}

* z held at vcm, zp driven, code 32
iib_pmid vdd ib_pmid 5u
vvcm_pmid vcms_pmid 0 {vcm}
rvcm_pmid vcms_pmid vcm_pmid 10
vdrv_pmid drv_pmid 0 {vcm}
rdrv_pmid drv_pmid in_pmid 20
xdut_pmid vdd 0 ib_pmid vcm_pmid in_pmid zp_pmid zn_pmid vdd 0 0 0 0 0 vdd 0 vdd 0 rake_core
vzp_pmid zp_pmid 0 {vcm} ac 0
vzn_pmid zn_pmid 0 {vcm}

* z held at vcm + 0.4 V, zp driven, code 32
iib_phi vdd ib_phi 5u
vvcm_phi vcms_phi 0 {vcm}
rvcm_phi vcms_phi vcm_phi 10
vdrv_phi drv_phi 0 {vcm}
rdrv_phi drv_phi in_phi 20
xdut_phi vdd 0 ib_phi vcm_phi in_phi zp_phi zn_phi vdd 0 0 0 0 0 vdd 0 vdd 0 rake_core
vzp_phi zp_phi 0 {vcm+0.4} ac 0
vzn_phi zn_phi 0 {vcm+0.4}

.control
save v(xdut_f1c1on.x) v(vp_f1c1on) v(xdut_f1c1off.x) v(vp_f1c1off) i(viz_f1c1on) v(xdut_f1c32on.x) v(vp_f1c32on) v(xdut_f1c32off.x) v(vp_f1c32off) i(viz_f1c32on) v(xdut_f1c63on.x) v(vp_f1c63on) v(xdut_f1c63off.x) v(vp_f1c63off) i(viz_f1c63on) v(xdut_f2c1on.x) v(vp_f2c1on) v(xdut_f2c1off.x) v(vp_f2c1off) i(viz_f2c1on) v(xdut_f2c32on.x) v(vp_f2c32on) v(xdut_f2c32off.x) v(vp_f2c32off) i(viz_f2c32on) v(xdut_f2c63on.x) v(vp_f2c63on) v(xdut_f2c63off.x) v(vp_f2c63off) i(viz_f2c63on) i(vsup_f2c32on) i(vsup_f2c32off) i(vzn_lo) i(vzp_lo) i(vzn_mid) i(vzp_mid) i(vzn_hi) i(vzp_hi) i(vzn_sink) i(vzp_sink) i(vzn_source) i(vzp_source) i(vzp_plo) i(vzp_pmid) i(vzp_phi)
op
let idd = 1e6*i(vsup_f2c32on)
let idd_off = 1e6*i(vsup_f2c32off)
let offset = 1e6*i(viz_f1c32on)
echo "idd_ua = $&idd"
echo "idd_off_ua = $&idd_off"
echo "offset_zn_ua = $&offset"

* x current range: error of each output at +-40 uA, offset removed
let error = 0
let dx_sink = 40e-6
let dx_source = -40e-6
foreach c sink source
  let ezn = abs(i(vzn_$c) - i(vzn_mid) - dx_$c)/abs(dx_$c)
  let ezp = abs(i(vzp_mid) - i(vzp_$c) - dx_$c)/abs(dx_$c)
  if ezn > error
    let error = ezn
  end
  if ezp > error
    let error = ezp
  end
end
let error = 100*error
echo "range_err_pct = $&error"

* series injection at the vcm pin of both copies; the held copies' outputs
* are driven in the same sweep for their resistance at 1 kHz
foreach c f1c1 f1c32 f1c63 f2c1 f2c32 f2c63
  alter vinj_{$c}on acmag = 1
  alter vinj_{$c}off acmag = 1
end
foreach c lo mid hi
  alter vzn_$c acmag = 1
  alter vzp_p$c acmag = 1
end
ac dec 40 1k 3g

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

* z resistance at vcm and vcm +- 0.4 V, at 1 kHz
foreach c lo mid hi
  let rout = 1e-6/mag(i(vzn_$c))
  meas ac rout_zn_mohm find rout at=1e3
  let rout = 1e-6/mag(i(vzp_p$c))
  meas ac rout_zp_mohm find rout at=1e3
end

* x impedance, current gain and lag at 1 MHz, from 1 A into x
foreach c f1c1 f1c32 f1c63 f2c1 f2c32 f2c63
  alter vinj_{$c}on acmag = 0
  alter vinj_{$c}off acmag = 0
  alter itest_{$c}on acmag = 1
end
ac lin 3 0.999e6 1.001e6
foreach c f1c1 f1c32 f1c63
  let rx = v(xdut_{$c}on.x) - v(vp_{$c}on)
  let gain = i(viz_{$c}on)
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
  let gain = -i(viz_{$c}on)
  let gain_mag = mag(gain)
  let gain_lag = -180/pi*ph(gain)
  meas ac gain_zp find gain_mag at=1e6
  meas ac lag_zp_deg find gain_lag at=1e6
end

.endc
.end
