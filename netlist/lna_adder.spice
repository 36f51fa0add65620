* lna_adder
.subckt lna_adder y out vg3 off_late pulse pulse_b vdd vss

* GATE COUPLING
* Same units as Cc2 and Rb2, the resistors 35 um long as well, so their phase errors cancel in the sum.
xcc3a y g3 cap_cmim w=60u l=60u
xcc3b y g3 cap_cmim w=60u l=60u
xcc3c y g3 cap_cmim w=60u l=60u
xcc3d y g3 cap_cmim w=60u l=60u
xrb3a g3 vg3 vss rhigh w=0.5u l=35u
xrb3b g3 vg3 vss rhigh w=0.5u l=35u

* FOLLOWER
* gm3 of about 1.7 mS at 0.115 mA, gm/Id near 15 as M2 has. Wide and at L = 0.3 um for a low VGS, so vg3 keeps
* headroom at 1.14 V and -20 C. Bulk on vss, so gmb3 is in the output conductance.
xm3 vdd g3 out vss sg13_lv_nmos w=24u l=0.3u ng=2

* POWER-DOWN
* Wide, because at a wake it sinks the current of Cc3 while Y falls
xg3_off g3 off_late vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* WAKE
xrb3_wake_n g3 pulse vg3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xrb3_wake_p g3 pulse_b vg3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_adder
