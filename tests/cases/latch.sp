* two cross-coupled inverters, which hold either state
Vdd vdd 0 {vdd}
XP1 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XN1 q qb 0 0 sg13_lv_nmos w=1u l=0.13u
XP2 qb q vdd vdd sg13_lv_pmos w=2u l=0.13u
XN2 qb q 0 0 sg13_lv_nmos w=1u l=0.13u
