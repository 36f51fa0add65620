* rppd divider and an nmos with an rhigh load
Vdd vdd 0 {vdd}
Vgate gate 0 0.6
XR1 vdd mid 0 rppd w=1u l=30u
XR2 mid 0 0 rppd w=1u l=10u
XM1 drain gate 0 0 sg13_lv_nmos w=1u l=0.13u
XRL vdd drain 0 rhigh w=1u l=5u
XC1 drain 0 cap_cmim w=10u l=10u
