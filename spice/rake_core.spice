* rake_core: one current follower with its ladder at the virtual ground

.subckt rake_core vdd vss ib vcm in zp zn b5 b4 b3 b2 b1 b0
xladder vdd vss in x vcm b5 b4 b3 b2 b1 b0 rake_ladder
xfollower vdd vss ib vcm x zp zn rake_follower
.ends rake_core
