* bias
.subckt bias node vdd vss
xdiode node node vdd vdd sg13_lv_pmos w=6.6u l=1u ng=5
xload node vss vss rhigh w=0.5u l=30u
.ends bias
