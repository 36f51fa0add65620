* lna_cancel with no servo device
.subckt lna_cancel in out vbn2 vcas vbp2 vbs vdd vss
xrfs gbs vbs vss rhigh w=0.5u l=30u
.ends lna_cancel
