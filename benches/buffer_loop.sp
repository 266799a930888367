buffer_loop: stability, range, noise and supply of rake_buffer and rake_vcm

.param half={vdd/2}
vsup vdd 0 {vdd}
vcm vcm 0 {half}

* rake_buffer into ladder 1 and the comparator
vdda vdd vdda 0
iiba vdd iba 5u
vina srca 0 dc {half} ac 1
rsa srca ina 100
xa vdda 0 iba ina outa rake_buffer
xrla outa vcm 0 sky130_fd_pr__res_high_po W=1.41 L=21.7 mult=1
cla outa 0 0.35p

* same, with the largest pin load
iibb vdd ibb 5u
vinb srcb 0 dc {half} ac 1
rsb srcb inb 100
xb vdd 0 ibb inb outb rake_buffer
xrlb outb vcm 0 sky130_fd_pr__res_high_po W=1.41 L=21.7 mult=1
clb outb 0 10.35p
rub outb vcm 50k

* power-down
vddc vdd vddc 0
iibc vdd ibc 0
xc vddc 0 ibc vcm outc rake_buffer
rlc outc vcm 5k

* rake_vcm from the bias divider, 0 and 50 pF on the pin
vddd vdd vddd 0
iibd vdd ibd 5u
xrd1 vdd divd 0 sky130_fd_pr__res_high_po W=0.35 L=194 mult=1
vdivd divd0 0 dc 0 ac 1
xrd2 divd divd0 0 sky130_fd_pr__res_high_po W=0.35 L=194 mult=1
cdivd divd 0 3p
xd vddd 0 ibd divd vcmd rake_vcm
cld vcmd 0 2p
idcd vcmd 0 20u

iibe vdd ibe 5u
xre1 vdd dive 0 sky130_fd_pr__res_high_po W=0.35 L=194 mult=1
vdive dive0 0 dc 0 ac 1
xre2 dive dive0 0 sky130_fd_pr__res_high_po W=0.35 L=194 mult=1
cdive dive 0 3p
xe vdd 0 ibe dive vcme rake_vcm
cle vcme 0 52p
idce vcme 0 20u

* output impedance, ac current into the pin
iibf vdd ibf 5u
xrf1 vdd divf 0 sky130_fd_pr__res_high_po W=0.35 L=194 mult=1
xrf2 divf 0 0 sky130_fd_pr__res_high_po W=0.35 L=194 mult=1
cdivf divf 0 3p
xf vdd 0 ibf divf vcmf rake_vcm
clf vcmf 0 2p
idcf vcmf 0 dc 20u ac 1

* start-up, bias current from zero with the divider settled
iibg vdd ibg pwl(0 0 1u 0 1.1u 5u)
xrg1 vdd divg 0 sky130_fd_pr__res_high_po W=0.35 L=194 mult=1
xrg2 divg 0 0 sky130_fd_pr__res_high_po W=0.35 L=194 mult=1
cdivg divg 0 3p
xg vdd 0 ibg divg vcmg rake_vcm
clg vcmg 0 52p
idcg vcmg 0 20u

.control
* input-referred buffer noise and vcm output noise at 1 MHz
noise v(outa) vina lin 1 1meg 1meg
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
noise v(vcmd) vdivd lin 1 1meg 1meg
let vcm_noise_nv = onoise_spectrum*1e9
echo "vcm_noise_nv = $&vcm_noise_nv"

save ina outa inb outb outc divd vcmd dive vcme vcmf vcmg vcm vdda#branch vddc#branch vddd#branch
op
let idd_buffer_ua = i(vdda)*1e6
let idd_off_ua = i(vddc)*1e6
let idd_vcm_ua = i(vddd)*1e6
let dc_vcm = v(vcmd)
let dc_offset_mv = (v(outa)-v(ina))*1e3
let lo = v(vcm)-0.45
let hi = v(vcm)+0.45
let glo = v(vcm)-0.4
let ghi = v(vcm)+0.4
set lov = $&lo
set hiv = $&hi
set glov = $&glo
set ghiv = $&ghi
echo "idd_buffer_ua = $&idd_buffer_ua"
echo "idd_buffer_off_ua = $&idd_off_ua"
echo "idd_vcm_ua = $&idd_vcm_ua"
echo "buffer_offset_mv = $&dc_offset_mv"
echo "vcm_dc_v = $&dc_vcm"

* The feedback gates are inside each cell, so the return ratio is taken from the
* closed-loop response as T = H/(1 - H). This holds because in and out drive the
* two gates of every input pair and nothing else.
ac dec 40 10k 1g
let ha = v(outa)/v(ina)
let ta = ha/(1-ha)
let hb = v(outb)/v(inb)
let tb = hb/(1-hb)
let hd = v(vcmd)/v(divd)
let td = hd/(1-hd)
let he = v(vcme)/v(dive)
let te = he/(1-he)
let pa = 180+180/pi*cph(ta)
let pb = 180+180/pi*cph(tb)
let pd = 180+180/pi*cph(td)
let pe = 180+180/pi*cph(te)
meas ac fa when vdb(ta)=0 cross=last
meas ac fb when vdb(tb)=0 cross=last
meas ac fd when vdb(td)=0 cross=last
meas ac fe when vdb(te)=0 cross=last
meas ac pm_a find pa at=fa
meas ac pm_b find pb at=fb
meas ac pm_d find pd at=fd
meas ac pm_e find pe at=fe
let lag = -180/pi*(cph(ha))
meas ac lag_deg find lag at=1e6
let zf = mag(v(vcmf))
meas ac vcm_zout_ohm find zf at=1e6
echo "pm_deg = $&pm_a"
echo "pm_deg = $&pm_b"
echo "pm_deg = $&pm_d"
echo "pm_deg = $&pm_e"

* follower range, incremental gain over vcm +- 400 mV
dc vina $lov $hiv 0.005
let slope = deriv(v(outa))
meas dc gain_min min slope from=$glov to=$ghiv

* start-up of rake_vcm
tran 10n 10u
let err = abs(v(vcmg)-v(vcmg)[length(vcmg)-1])
meas tran settle_at when err=2m cross=last
let vcm_settle_us = settle_at*1e6-1.1
echo "vcm_settle_us = $&vcm_settle_us"
.endc
.end
