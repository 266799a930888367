follower output: range of the x current and resistance of the z outputs, follower inside rake_core at code 32

.param vcm = {vdd/2}
.option klu

vdd vdd 0 {vdd}

* each copy holds its z outputs at a fixed voltage; a current into x, or none,
* sets the follower's operating point. the copies differ only in those sources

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
save i(vzn_lo) i(vzp_lo) i(vzn_mid) i(vzp_mid) i(vzn_hi) i(vzp_hi) i(vzn_sink) i(vzp_sink) i(vzn_source) i(vzp_source) i(vzp_plo) i(vzp_pmid) i(vzp_phi)
op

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

* z resistance at vcm and vcm +- 0.4 V, at 1 kHz
foreach c lo mid hi
  alter vzn_$c acmag = 1
  alter vzp_p$c acmag = 1
end
ac dec 10 1k 10k
foreach c lo mid hi
  let rout = 1e-6/mag(i(vzn_$c))
  meas ac rout_zn_mohm find rout at=1e3
  let rout = 1e-6/mag(i(vzp_p$c))
  meas ac rout_zp_mohm find rout at=1e3
end
.endc
.end
