* gerlna supply and reference currents 20 us after en falls, mid-code
.include ../netlist/gerlna_core.spice
.include ../netlist/gerlna.spice
.include reference.spi

vdd vdd 0 {vdd}

* TRIM AT CODE 8
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* POWER-DOWN AT 1 US
ven en_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ren en_drive en 1k

* TEST PORT OFF
vtest test_drive 0 0
rtest test_drive test_en 1k
rtin test_in 0 10k

* EMF SOURCE AND ELECTRODE COUPLING
vs src 0 0
rs src inx 400
cblk inx in 1n

xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in en gerlna

* NEXT STAGE
cl out 0 2p
rl out 0 5k

.tran 10n 21u 0 100n
.meas tran idd_on avg i(vdd) from=0.5u to=1u
.meas tran iref_on avg i(vreference_sense) from=0.5u to=1u
.meas tran idd_avg avg i(vdd) from=20.5u to=21u
.meas tran iref_avg avg i(vreference_sense) from=20.5u to=21u
.meas tran idd_on_ma param='-idd_on*1e3'
.meas tran idd_off_ua param='-idd_avg*1e6'
.meas tran iref_off_ua param='iref_avg*1e6'
.end
