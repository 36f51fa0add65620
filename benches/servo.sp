* gerlna output-DC servo loop gain by double injection, mid-code
.include ../netlist/gerlna_core.spice
.include fixture.spi

* EMF SOURCE AND ELECTRODE COUPLING
vs src 0 0
rs src inx 400
cblk inx in 1n

* CORE WITH THE LOOP BROKEN AT VBS
* The servo output meets the output stage through the injection probe.
xcore vdd 0 in in in y y out vbs_drive vbs_load iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core

* PROBE
vz vbs_load vbs_drive dc 0 ac 0
iz 0 vbs_drive dc 0 ac 0

.control
* VOLTAGE INJECTION
alter vz ac = 1
ac dec 40 10 100meg
let tv = -v(vbs_drive)/v(vbs_load)

* CURRENT INJECTION
alter vz ac = 0
alter iz ac = 1
ac dec 40 10 100meg
let i_load = -i(vz)
let ti = (1 - i_load)/i_load
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_gain_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg at=unity_gain_hz
let phase_margin_deg = 180 + phase_deg
let dc_gain_db = loop_db[0]
print phase_margin_deg unity_gain_hz dc_gain_db
.endc
.end
