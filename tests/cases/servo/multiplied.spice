* lna_cancel with the servo device multiplied
.subckt lna_cancel in out vbn2 vcas vbp2 vbs vdd vss
xmbs out gbs vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=2
.ends lna_cancel
