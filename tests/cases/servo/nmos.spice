* lna_cancel with an NMOS servo device
.subckt lna_cancel in out vbn2 vcas vbp2 vbs vdd vss
xmbs out gbs vss vss sg13_lv_nmos w=48u l=0.5u ng=8
.ends lna_cancel
