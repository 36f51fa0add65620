* gerlna transconductances and conductance at the output node, mid-code, through the core's pins
.include fixture.spi

.include ../netlist/gerlna_core.spice

* CORE WITH THE OUTPUT STAGE'S INPUTS OPENED
* cin (Cc2 plate) and ain (Cc3 plate) leave in and y. Each is kept at the DC level of the net it
* left through 100 Mohm, and driven by the bench through 1 F.
xcore vdd 0 in in cin y ain out vbs vbs iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core
rcin in cin 100meg
ccin cin_drive cin 1
vcin cin_drive 0 dc 0 ac 0
rain y ain 100meg
cain ain_drive ain 1
vain ain_drive 0 dc 0 ac 0

* OUTPUT HOLD
* 1 F keeps out at its operating point and AC-grounds it. vout reads the current that the core
* drives into the hold, or drives out itself for the conductance.
vout out out_hold dc 0 ac 0
chold out_hold 0 1

* EMF SOURCE AND ELECTRODE COUPLING
vs src 0 0
rs src inx 400
cblk inx in 1n

.control
* OPERATING POINT
* out_v is the DC level of out, which the servo sets.
op
let out_v = v(out)

* Every AC figure is a real part at 30 MHz, the trim tone, where the gate couplings pass the signal
* and the servo no longer acts. gm2 and gm3 are the currents that reach the held out from cin and
* ain, so they include the divider of Cc2 and Cc3 with the gate capacitance, and gm2 also the
* cascode. gm2 reads about 10% under M2's own gm at tt for these reasons, and gm_ratio is the
* canceling-path gain A that the trim brings to 1 + Rf/Rs.

* GM2, CIN DRIVEN
alter vcin ac = 1
ac lin 1 30meg 30meg
let gm2_ms = -1e3*real(i(vout)/v(cin))

* GM3, AIN DRIVEN
alter vcin ac = 0
alter vain ac = 1
ac lin 1 30meg 30meg
let gm3_ms = 1e3*real(i(vout)/v(ain))

* CONDUCTANCE, OUT DRIVEN AND INPUTS GROUNDED
* g_total_ms holds gm3 + gmb3 + gds3, the cascoded M2, Mb2, Mbs and the 5 kohm load, which is
* g_load_ms alone.
alter vain ac = 0
alter vout ac = 1
ac lin 1 30meg 30meg
let g_total_ms = -1e3*real(i(vout)/v(out))
let g_load_ms = 1e3/5000

let gm2_ms = ac1.gm2_ms
let gm3_ms = ac2.gm3_ms
let gm_ratio = gm2_ms/gm3_ms
let out_v = op1.out_v
print gm2_ms gm3_ms gm_ratio g_total_ms g_load_ms out_v
.endc
.end
