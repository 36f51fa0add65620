* gerlna power-up settling of the bias nodes, mid-code
.include ../netlist/gerlna_core.spice
.include ../netlist/gerlna.spice

* SUPPLY AND REFERENCE RAMPS
vdd vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 1u 20u)
riref vdd iref 1meg

* TRIM AT CODE 8
* The high pin is driven by logic on the same supply, so it rises with vdd.
vt3 t3 0 pwl(0 0 1u {vdd})
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* POWER-DOWN PIN TIED HIGH
ven en_drive 0 pwl(0 0 1u {vdd})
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

.tran 10n 60u 0 20n
.control
run

* LAST EXIT FROM THE 1 PERCENT BAND
* The final value is the one at 60 us, and a node that never leaves the band gives 0.
let wave = v(xdut.xcore.vbn2)
let vbn2_us = 1e6*vecmax(time*(abs(wave - wave[length(wave)-1]) gt 0.01*abs(wave[length(wave)-1])))
let wave = v(xdut.xcore.vcas)
let vcas_us = 1e6*vecmax(time*(abs(wave - wave[length(wave)-1]) gt 0.01*abs(wave[length(wave)-1])))
let wave = v(xdut.xcore.vbp2)
let vbp2_us = 1e6*vecmax(time*(abs(wave - wave[length(wave)-1]) gt 0.01*abs(wave[length(wave)-1])))
let wave = v(xdut.vbs)
let vbs_us = 1e6*vecmax(time*(abs(wave - wave[length(wave)-1]) gt 0.01*abs(wave[length(wave)-1])))
let wave = v(xdut.xcore.vg3)
let vg3_us = 1e6*vecmax(time*(abs(wave - wave[length(wave)-1]) gt 0.01*abs(wave[length(wave)-1])))
let wave = v(out)
let out_us = 1e6*vecmax(time*(abs(wave - wave[length(wave)-1]) gt 0.01*abs(wave[length(wave)-1])))
let settle_us = max(max(max(vbn2_us, vcas_us), max(vbp2_us, vbs_us)), max(vg3_us, out_us))
print vbn2_us vcas_us vbp2_us vbs_us vg3_us out_us settle_us
.endc
.end
