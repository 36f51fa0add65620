* unknown_device
.subckt core vdd vss in out
xmn out in vss vss sg13_lv_nmos w=8u l=0.3u ng=4
rload out vdd 1k
.ends core
