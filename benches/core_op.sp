* gerlna_core operating point at mid-code
.include ../netlist/gerlna_core.spice
.include fixture.spi

vs src 0 0
rs src inx 400
cblk inx in 1n
xdut vdd 0 in in in y y out vbs vbs iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core

* Taken from a transient, because a failed operating point can silently fall back to a transient one.
.tran 10n 20u
.meas tran out_dc_v avg v(out) from=15u to=20u
.meas tran y_dc_v avg v(y) from=15u to=20u
.meas tran idd_avg avg i(vdd) from=15u to=20u
.meas tran idd_ma param='-idd_avg*1e3'
.end
