* lna_adder
.subckt lna_adder y out vg3 vdd vss
xcc3a y g3 cap_cmim w=60u l=60u
xcc3b y g3 cap_cmim w=60u l=60u
xrb3 g3 vg3 vss rhigh w=0.5u l=60u
xm3 vdd g3 out vss sg13_lv_nmos w=24u l=0.3u ng=2
.ends lna_adder
