rake-tune tank parameters for the model: the input branch, the tank and C1 with its lead resistor
* rake.modelbench fills in the corner's header and cells
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

vdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vready ready 0 {vdd}
.param calibrating=0
vcal cal 0 {calibrating*vdd}
vclk clk 0 0

* running, vin through the bench's 500 ohm; bp and c1 held at vcm
vsource source 0 dc {vdd/2} ac 0
rsource source vin 500
xtank vdd 0 vin clk cal ready vcm bp vc1 rake_tank
vbp bp vcm dc 0 ac 0
vc1 vc1 vcm dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* input current into a held tank
alter vsource acmag=1
ac dec 20 50k 10meg
wrdata input.txt i(vbp)

* tank and c1 admittances
alter vsource acmag=0
alter vbp acmag=1
alter vc1 acmag=1
ac dec 20 50k 10meg
wrdata tank.txt v(bp) i(vbp) v(vc1) i(vc1)

* tank admittance while calibrating, with the clock's attenuator at the input
alterparam calibrating=1
reset
alter vbp acmag=1
ac dec 20 50k 10meg
wrdata calibrating.txt v(bp) i(vbp)
.endc
.end
