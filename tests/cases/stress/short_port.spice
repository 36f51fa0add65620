* follower with a port left off its instance
.subckt follower in out bias vdd vss
xm1 vdd in out vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends follower

.subckt top vdd vss a y
xbuffer a y vdd vss follower
.ends top
