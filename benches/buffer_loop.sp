buffer_loop: stability, range, noise and supply of rake_buffer, rake_vlp_buffer and rake_vcm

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

* rake_vlp_buffer as B3, with the vlp pin's loads alone: none, 10 pF, 50 kohm, both.
* The loop is broken at the sense pin, each load in two copies, one with a series
* voltage and one with a shunt current injected there (Tian's method).
iibnv vdd ibnv 5u
vinnv srcnv 0 {half}
rsnv srcnv innv 100
xnv vdd 0 ibnv innv outnv sensenv rake_vlp_buffer
vtnv sensenv outnv dc 0 ac 1

iibni vdd ibni 5u
vinni srcni 0 {half}
rsni srcni inni 100
xni vdd 0 ibni inni outni senseni rake_vlp_buffer
vtni senseni outni 0
itni 0 senseni dc 0 ac 1

iibcv vdd ibcv 5u
vincv srccv 0 {half}
rscv srccv incv 100
xcv vdd 0 ibcv incv outcv sensecv rake_vlp_buffer
vtcv sensecv outcv dc 0 ac 1
clcv outcv 0 10p

iibci vdd ibci 5u
vinci srcci 0 {half}
rsci srcci inci 100
xci vdd 0 ibci inci outci senseci rake_vlp_buffer
vtci senseci outci 0
itci 0 senseci dc 0 ac 1
clci outci 0 10p

iibrv vdd ibrv 5u
vinrv srcrv 0 {half}
rsrv srcrv inrv 100
xrv vdd 0 ibrv inrv outrv senserv rake_vlp_buffer
vtrv senserv outrv dc 0 ac 1
rlrv outrv vcm 50k

iibri vdd ibri 5u
vinri srcri 0 {half}
rsri srcri inri 100
xri vdd 0 ibri inri outri senseri rake_vlp_buffer
vtri senseri outri 0
itri 0 senseri dc 0 ac 1
rlri outri vcm 50k

iibwv vdd ibwv 5u
vinwv srcwv 0 {half}
rswv srcwv inwv 100
xwv vdd 0 ibwv inwv outwv sensewv rake_vlp_buffer
vtwv sensewv outwv dc 0 ac 1
clwv outwv 0 10p
rlwv outwv vcm 50k

iibwi vdd ibwi 5u
vinwi srcwi 0 {half}
rswi srcwi inwi 100
xwi vdd 0 ibwi inwi outwi sensewi rake_vlp_buffer
vtwi sensewi outwi 0
itwi 0 sensewi dc 0 ac 1
clwi outwi 0 10p
rlwi outwi vcm 50k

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

save ina outa inb outb outnv sensenv vtni#branch outcv sensecv vtci#branch outrv senserv vtri#branch outwv sensewv vtwi#branch outc divd vcmd dive vcme vcmf vcmg vcm vdda#branch vddc#branch vddd#branch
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

* The feedback gates of rake_buffer and rake_vcm are inside the cell, so their return
* ratio is taken from the closed-loop response as T = H/(1 - H). This holds because in
* and out drive the two gates of every input pair and nothing else.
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

* rake_vlp_buffer from its two injections
let tvn = -v(outnv)/v(sensenv)
let tin = i(vtni)/(1-i(vtni))
let tn = (tvn*tin - 1)/(tvn + tin + 2)
let pn = 180+180/pi*cph(tn)
let tvc = -v(outcv)/v(sensecv)
let tic = i(vtci)/(1-i(vtci))
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let pc = 180+180/pi*cph(tc)
let tvr = -v(outrv)/v(senserv)
let tir = i(vtri)/(1-i(vtri))
let tr = (tvr*tir - 1)/(tvr + tir + 2)
let pr = 180+180/pi*cph(tr)
let tvw = -v(outwv)/v(sensewv)
let tiw = i(vtwi)/(1-i(vtwi))
let tw = (tvw*tiw - 1)/(tvw + tiw + 2)
let pw = 180+180/pi*cph(tw)

meas ac fa when vdb(ta)=0 cross=last
meas ac fb when vdb(tb)=0 cross=last
meas ac fd when vdb(td)=0 cross=last
meas ac fe when vdb(te)=0 cross=last
meas ac fn when vdb(tn)=0 cross=last
meas ac fc when vdb(tc)=0 cross=last
meas ac fr when vdb(tr)=0 cross=last
meas ac fw when vdb(tw)=0 cross=last
meas ac pm_a find pa at=fa
meas ac pm_b find pb at=fb
meas ac pm_d find pd at=fd
meas ac pm_e find pe at=fe
meas ac pm_n find pn at=fn
meas ac pm_c find pc at=fc
meas ac pm_r find pr at=fr
meas ac pm_w find pw at=fw
let lag = -180/pi*(cph(ha))
meas ac lag_deg find lag at=1e6
let zf = mag(v(vcmf))
meas ac vcm_zout_ohm find zf at=1e6
echo "pm_deg = $&pm_a"
echo "pm_deg = $&pm_b"
echo "pm_deg = $&pm_d"
echo "pm_deg = $&pm_e"
echo "pm_deg = $&pm_n"
echo "pm_deg = $&pm_c"
echo "pm_deg = $&pm_r"
echo "pm_deg = $&pm_w"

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
