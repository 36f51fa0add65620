* a subcircuit with no end
.subckt follower in out vdd vss
xm1 vdd in out vss sg13_lv_nmos w=2u l=0.13u ng=1
