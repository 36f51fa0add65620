* follower
.subckt follower in out bias vdd vss
xm1 vdd in out vss sg13_lv_nmos w=2u l=0.13u ng=1
xsink out bias vss vss sg13_lv_nmos
+ w=1u l=1u ng=1
xr1 in bias vss rhigh w=0.5u l=10u
.ends follower

* top
.subckt top vdd vss a y
xbuffer a mid local vdd vss follower
xsecond mid y local vdd vss follower
xp local local vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ diode
.ends top
