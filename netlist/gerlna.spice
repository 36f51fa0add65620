* gerlna
.subckt gerlna vdd vss in out iref trim3 trim2 trim1 trim0 test_en test_in en
* Probe pairs of the core joined: fb and cin to in, ain to y, the servo output to its load
xcore vdd vss in in in y y out vbs vbs iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core
.ends gerlna
