* a block that no library defines
Vdd vdd 0 {vdd}
XU1 vdd out no_such_block
R1 out 0 1k
