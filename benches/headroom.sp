* lna_match headroom for a stacked current source
* The inverter is self-biased through Rf, so VGS(Mn1) + VSG(Mp1) takes the whole supply. A stacked
* source leaves that sum vdd less its own VDS,sat and 50 mV, and the inverter current falls to where
* the sum fits. The bench finds the supply that the bare inverter needs for the current it draws at
* the typical corner (0.22 mA), and prints what is left at the corner's supply for a stack that
* takes 0.2 V (a VDS,sat of 0.15 V and 50 mV).
vsupply vs 0 {vdd}
vsense vs vdd_inv 0
* Awake: the power-down switches closed and the wake gate across Rf open
xmatch x y x vs 0 0 vs vdd_inv 0 lna_match

.control
op
let current_ma = 1e3*i(vsense)
dc vsupply 0.6 2.0 0.002
let draw = i(vsense)
meas dc supply_needed when draw=0.22m cross=1
let margin_mv = 1e3*(op1.v(vs) - supply_needed - 0.2)
let current_ma = op1.current_ma
print current_ma supply_needed margin_mv
.endc
.end
