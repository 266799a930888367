* rake_core: one current follower with its ladder at the virtual ground
* zpvdd zpvss feed the zp copy and znvdd znvss the zn path; the output that a
* follower does not use has its two rails left open, so it draws nothing

.subckt rake_core vdd vss ib vcm in zp zn b5 b4 b3 b2 b1 b0 zpvdd zpvss znvdd znvss
xladder vdd vss in x vcm b5 b4 b3 b2 b1 b0 rake_ladder
xfollower vdd vss ib vcm x zp zn zpvdd zpvss znvdd znvss rake_follower
.ends rake_core
