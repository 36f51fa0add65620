* gerlna matching-loop gain by double injection, input open
.include fixture.spi

.include ../netlist/gerlna_core.spice

* CORE WITH THE LOOP BROKEN AT FB
* The feedback pin meets the input through the injection probe.
xcore vdd 0 in fb in y y out vbs vbs iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core

* PROBE
* The electrode is unplugged, so only its 1 nF coupling capacitor hangs on the input.
vz in fb dc 0 ac 0
iz 0 in dc 0 ac 0 pulse(0 10u 10n 0.2n 0.2n 1 2)
cblk in inx 1n
rleak inx 0 1g

.control
* VOLTAGE INJECTION
alter vz ac = 1
ac dec 40 100k 10g
let tv = -v(fb)/v(in)

* CURRENT INJECTION
alter vz ac = 0
alter iz ac = 1
ac dec 40 100k 10g
let ti = i(vz)/(1 - i(vz))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
let dc_gain_db = loop_db[0]

* STEP WITH THE LOOP CLOSED
alter iz ac = 0
tran 0.02n 120n
meas tran y_before find v(y) at=9n
meas tran y_after avg v(y) from=100n to=120n
meas tran y_low min v(y) from=10n to=120n
meas tran y_high max v(y) from=10n to=120n
let y_step = y_after - y_before
let step_overshoot_pct = 100*((y_step lt 0)*(y_after - y_low) + (y_step gt 0)*(y_high - y_after))/abs(y_step)
let phase_margin_deg = ac2.phase_margin_deg
let dc_gain_db = ac2.dc_gain_db
print phase_margin_deg dc_gain_db step_overshoot_pct
.endc
.end
