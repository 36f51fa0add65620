* Stand-in for gerlna_core with known output-stage figures
* gm2 = 32 mS from cin, gm3 = 2 mS from ain, 1.5 mS and 1 pF of the core at out.
.subckt gerlna_core vdd vss in fb cin y ain out vbs_drive vbs_load iref trim3 trim2 trim1 trim0 test_en
+ test_in en
rin in vss 1k
rfb fb in 1k
ryp y vdd 1k
ryn y vss 1k
rvbs vbs_drive vss 1k
rvbs_load vbs_load vbs_drive 1
riref iref vss 10k
rbias vdd vss 1.2k
gcancel out vss cin vss 32m
gadder vdd out ain vss 2m
rout out vss {1/1.5m}
cout out vss 1p
.ends gerlna_core
