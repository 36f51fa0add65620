* gerlna
.subckt gerlna vdd vss in out iref trim3 trim2 trim1 trim0 test_en test_in
xmatch in y in vdd vss lna_match
xcancel in out vbn2 vcas vbp2 vbs vdd vss lna_cancel
xadder y out vg3 vdd vss lna_adder
xbias iref trim3 trim2 trim1 trim0 out vbn2 vcas vbp2 vbs vg3 vdd vss lna_bias
xinject test_in test_en y vdd vss lna_inject
* WIRE LOAD ESTIMATES
* Routing between blocks, about 0.1 fF/um over 100 to 300 um of Metal2 to Metal4.
cw_in in vss 30f
cw_y y vss 20f
cw_out out vss 30f
.ends gerlna
