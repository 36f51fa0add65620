* gerlna supply current at mid-code
.include ../netlist/gerlna_core.spice
.include ../netlist/gerlna.spice
.include fixture.spi

vs src 0 0
rs src inx 400
cblk inx in 1n
xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in en gerlna

* Taken from a transient, because a failed operating point can silently fall back to a transient one.
.tran 10n 20u
.meas tran idd_avg avg i(vdd) from=10u to=20u
.meas tran idd_ma param='-idd_avg*1e3'
.end
