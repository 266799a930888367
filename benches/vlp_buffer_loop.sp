vlp_buffer_loop: stability of rake_vlp_buffer with the vlp pin's own loads

.param half={vdd/2}
vsup vdd 0 {vdd}
vcm vcm 0 {half}

* no load, 10 pF, 50 kohm, and 10 pF with 50 kohm, each in two copies: a series voltage
* and a shunt current injected at the sense pin (Tian's method)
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

.control
save outnv sensenv vtni#branch outcv sensecv vtci#branch outrv senserv vtri#branch outwv sensewv vtwi#branch
ac dec 40 10k 1g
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

meas ac fn when vdb(tn)=0 cross=last
meas ac fc when vdb(tc)=0 cross=last
meas ac fr when vdb(tr)=0 cross=last
meas ac fw when vdb(tw)=0 cross=last
meas ac pm_n find pn at=fn
meas ac pm_c find pc at=fc
meas ac pm_r find pr at=fr
meas ac pm_w find pw at=fw
echo "pm_deg = $&pm_n"
echo "pm_deg = $&pm_c"
echo "pm_deg = $&pm_r"
echo "pm_deg = $&pm_w"
.endc
.end
