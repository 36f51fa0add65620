* gerlna_core
.subckt gerlna_core vdd vss in fb cin y ain out vbs_drive vbs_load iref trim3 trim2 trim1 trim0 test_en
+ test_in en
xmatch in y fb on off pulse pulse_b vdd vss lna_match
xcancel cin out vbn2 vcas vbp2 vbs_load on off off_late pulse pulse_b vdd vss lna_cancel
xadder ain out vg3 off_late pulse pulse_b vdd vss lna_adder
xbias iref trim3 trim2 trim1 trim0 out vbn2 vcas vbp2 vbs_drive vg3 iref_gate on off pulse pulse_b vdd vss
+ lna_bias
xinject test_in test_en y vdd vss lna_inject
xwake en iref_gate on off off_late pulse pulse_b vdd vss lna_wake

.ends gerlna_core
