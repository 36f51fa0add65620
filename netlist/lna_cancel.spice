* lna_cancel
.subckt lna_cancel in out vbn2 vcas vbp2 vbs vdd vss
* GATE COUPLING
xcc2a in g2 cap_cmim w=60u l=60u
xcc2b in g2 cap_cmim w=60u l=60u
xrb2 g2 vbn2 vss rhigh w=0.5u l=60u
* CANCELING DEVICE AND CASCODE
xm2 d2 g2 vss vss sg13_lv_nmos w=160u l=0.2u ng=32
xm2b out vcas d2 vss sg13_lv_nmos w=160u l=0.2u ng=32
* OUTPUT CURRENT SOURCE
xmb2 out gb2 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48
xrfb gb2 vbp2 vss rhigh w=0.5u l=30u
xcfba gb2 vdd cap_cmim w=50u l=50u
xcfbb gb2 vdd cap_cmim w=50u l=50u
* SERVO SHARE
xmbs out gbs vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xrfs gbs vbs vss rhigh w=0.5u l=30u
xcfs gbs vdd cap_cmim w=20u l=20u
.ends lna_cancel
