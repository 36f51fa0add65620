* lna_match
.subckt lna_match in y fb vdd vss
* INVERTER
xmn y in vss vss sg13_lv_nmos w=8u l=0.3u ng=4
xmp y in vdd vdd sg13_lv_pmos w=24u l=0.3u ng=8
* FEEDBACK
xrf fb y vss rppd w=1u l=23u
xcf fb y cap_cmim w=6u l=6u
.ends lna_match
