* amp
.subckt amp in out vdd vss
* INVERTER
xmn out in vss vss sg13_lv_nmos w=8u l=0.3u ng=4
xmp out in vdd vdd sg13_lv_pmos
+ w=24u l=0.3u ng=8

* FEEDBACK
xrf in mid vss rppd w=1u l=23u
xcf mid out cap_cmim w=6u l=6u
.ends amp
