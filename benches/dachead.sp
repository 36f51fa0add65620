* gerlna DAC unit headroom at code 15
.include ../netlist/gerlna_core.spice
.include ../netlist/gerlna.spice
.include fixture.spi

vs src 0 0
rs src inx 400
cblk inx in 1n
xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in en gerlna

* REFERENCE UNIT
* A DAC unit's size with its gate on the units' gate net, and its drain swept.
xreference reference xdut.xcore.iref_gate 0 0 sg13_lv_nmos w=2u l=4u ng=2
vreference reference 0 dc 0.6

.control
alterparam code=15
reset
op
let code = (v(trim3) gt 0.6)*8 + (v(trim2) gt 0.6)*4 + (v(trim1) gt 0.6)*2 + (v(trim0) gt 0.6)
let saturated_ua = -1e6*i(vreference)

* LOWEST UNIT DRAIN
* Net names of the core's extraction, where the layout names each unit drain.
let fixed = min(min(v(xdut.xcore.xbias_unit0), v(xdut.xcore.xbias_unit1)), v(xdut.xcore.xbias_unit2))
let trim3 = min(min(min(v(xdut.xcore.xbias_unit12), v(xdut.xcore.xbias_unit13)), min(v(xdut.xcore.xbias_unit14), v(xdut.xcore.xbias_unit15))), min(min(v(xdut.xcore.xbias_unit16), v(xdut.xcore.xbias_unit17)), min(v(xdut.xcore.xbias_unit18), v(xdut.xcore.xbias_unit19))))
let trim2 = min(min(v(xdut.xcore.xbias_unit20), v(xdut.xcore.xbias_unit21)), min(v(xdut.xcore.xbias_unit22), v(xdut.xcore.xbias_unit23)))
let trim10 = min(min(v(xdut.xcore.xbias_unit24), v(xdut.xcore.xbias_unit25)), v(xdut.xcore.xbias_unit26))
let drain_mv = 1e3*min(min(fixed, trim3), min(trim2, trim10))
let vbp2_mv = 1e3*v(xdut.xcore.vbp2)

* KNEE OF THE REFERENCE
* The unit's current still rises by about 20%/V in saturation, so the knee is taken against the
* saturation line through 0.4 and 0.6 V: the highest drain voltage at which the current is 2% below it.
dc vreference 0 0.6 0.001
let current = -i(vreference)
let top = length(current) - 1
let slope = (current[top] - current[top - 200])/(v(reference)[top] - v(reference)[top - 200])
let line = current[top] + slope*(v(reference) - v(reference)[top])
let knee_mv = 1e3*vecmax(v(reference)*(current lt 0.98*line))
let dac_headroom_mv = op1.drain_mv - knee_mv
let code = op1.code
let saturated_ua = op1.saturated_ua
let vbp2_mv = op1.vbp2_mv
let drain_mv = op1.drain_mv
print code saturated_ua vbp2_mv drain_mv knee_mv dac_headroom_mv
.endc
.end
