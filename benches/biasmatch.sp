* gerlna gm2/gm3 over mismatch at mid-code, through the core's pins
.include fixture.spi

.include ../netlist/gerlna_core.spice

* CORE WITH THE OUTPUT STAGE'S INPUTS OPENED
* cin and ain sit at the DC levels of in and y through 100 Mohm and are driven through 1 F.
xcore vdd 0 in in cin y ain out vbs vbs iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core
rcin in cin 100meg
ccin cin_drive cin 1
vcin cin_drive 0 dc 0 ac 0
rain y ain 100meg
cain ain_drive ain 1
vain ain_drive 0 dc 0 ac 0

* OUTPUT HOLD
vout out out_hold dc 0 ac 0
chold out_hold 0 1

* EMF SOURCE AND ELECTRODE COUPLING
vs src 0 0
rs src inx 400
cblk inx in 1n

.control
* OPERATING POINT
* idd_ma is all that the supply gives, the 20 uA reference and the load's share included.
op
let out_v = v(out)
let vbs_v = v(vbs)
let idd_ma = -1e3*i(vdd)

* TRANSCONDUCTANCES
* gm2 and gm3 are the real parts at 30 MHz of the current into the held out over the drive on cin
* and ain, so gm_ratio is the canceling-path gain A that the trim must bring to 1 + Rf/Rs.
alter vcin ac = 1
ac lin 1 30meg 30meg
let gm2_ms = -1e3*real(i(vout)/v(cin))
alter vcin ac = 0
alter vain ac = 1
ac lin 1 30meg 30meg
let gm3_ms = 1e3*real(i(vout)/v(ain))

let gm2_ms = ac1.gm2_ms
let gm_ratio = gm2_ms/gm3_ms
let out_v = op1.out_v
let vbs_v = op1.vbs_v
let idd_ma = op1.idd_ma
print gm_ratio gm2_ms gm3_ms out_v vbs_v idd_ma
.endc
.end
