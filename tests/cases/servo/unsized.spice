* lna_cancel with the servo device left at the kit's default length
.subckt lna_cancel in out vbn2 vcas vbp2 vbs vdd vss
xmbs out gbs vdd vdd sg13_lv_pmos w=48u ng=8
.ends lna_cancel
