* lna_cancel with the servo device on two lines
.subckt lna_cancel in out vbn2 vcas vbp2 vbs vdd vss
xmbsx out gbs vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmbs out gbs vdd vdd sg13_lv_pmos w=36u
+ l=0.7u ng=6 $ servo share
xrfs gbs vbs vss rhigh w=0.5u l=30u
.ends lna_cancel
