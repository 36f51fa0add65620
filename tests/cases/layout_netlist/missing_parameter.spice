* missing_parameter
.subckt core vdd vss in out
xmn out in vss vss sg13_lv_nmos w=8u ng=4
.ends core
