* CHIP REFERENCE
* A PMOS mirror output on the chip's always-on supply, as the chip's reference generator drives the pin. When
* the macro opens the pin, it rises to the mirror's compliance and the current stops. The generator's own
* diode carries the 20 uA.
vreference_supply reference_supply 0 {vdd}
ireference reference_diode 0 20u
xreference_diode reference_diode reference_diode reference_supply reference_supply sg13_lv_pmos w=8u l=4u ng=2
xreference_out reference_out reference_diode reference_supply reference_supply sg13_lv_pmos w=8u l=4u ng=2
vreference_sense reference_out iref 0
