* lna_inject
.subckt lna_inject test_in test_en y vdd vss

* ENABLE INVERTER
xmpi en_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmni en_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* TRANSMISSION GATE
* Small, because its off capacitance loads Y, where the inverter noise is cancelled. Its
* on-resistance of a few kohm is small against the tester's 10 kohm source.
xmns y test_en test_in vss sg13_lv_nmos w=2u l=0.13u ng=1
xmps y en_b test_in vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends lna_inject
