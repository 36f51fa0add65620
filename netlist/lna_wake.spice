* lna_wake
.subckt lna_wake en iref_gate on off off_late pulse pulse_b vdd vss

* ENABLE BUFFER
xen_p en_inverted en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_n en_inverted en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xon_p on en_inverted vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xon_n on en_inverted vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* off drives the 60 um PMOS switch of the inverter
xoff_p off on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xoff_n off on vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* LATE OFF
* off_late falls 50 to 90 ns after off, as the long NMOS discharges the gate capacitor. It holds g2 and g3 at
* vss while the woken inverter drives X and Y to their levels, a step that Cc2 and Cc3 would otherwise carry
* below vss. Going to sleep it rises through 0.4 V only 90 to 270 ns after off, as the long PMOS charges the
* capacitor: by then g3 has begun to fall through Rb3, and Rf holds the floating Y up against Cc3, which a
* close within nanoseconds would take to -0.34 V at ss, 1.32 V, -20 C. Each long device has its gate on a
* rail and each switch stands on the side away from off_late, so no gate swings against off_late's
* capacitance, small at vss.
xlate_pr late_top vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
xlate_p off_late on late_top vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlate_nr off_late vdd late_mid vss sg13_lv_nmos w=0.5u l=10u ng=1
xlate_n late_mid on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlate_cap vss off_late vss vss sg13_lv_nmos w=7u l=7u ng=1

* POWER-ON DETECTOR
* hold stays high until vdd/2 turns the sense device on, near 0.8 V. The divider is cut in power-down,
* where off resets the delay anyway, so it draws nothing asleep and about 2 uA awake.
xpor_switch por_top off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpor_upper por_top por_mid vss rhigh w=0.5u l=120u
xpor_lower por_mid vss vss rhigh w=0.5u l=120u
xpor_sense hold por_mid vss vss sg13_lv_nmos w=1u l=1u ng=1
xpor_load hold vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1

* RESET
* reset is high while en is low or the detector holds
xreset_pa reset_mid off vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xreset_pb reset_b hold reset_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xreset_na reset_b off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_nb reset_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_p reset reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreset_n reset reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DELAY
* The capacitor hangs from vdd and starts there, and a long copy of the reference finger discharges it at
* about 0.4 uA. The pulse ends when it has fallen by the source-gate voltage of the sense PMOS at the
* 1.7 uA of its sink, so the length follows the reference current and a threshold, not the supply.
* While reset is high, a strong switch holds the capacitor at vdd and another clears the detector.
xdelay_reset delay reset_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdelay_cap delay vdd cap_cmim w=55u l=55u
xdelay_sink delay iref_gate vss vss sg13_lv_nmos w=1u l=16u ng=1
xdetect det delay vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdetect_sink det iref_gate vss vss sg13_lv_nmos w=1u l=4u ng=1
xdetect_reset det reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* PULSE
* pulse is high while en is high and the detector has not fired
xdet_p det_b det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdet_n det_b det vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpulse_pa pulse_b on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpulse_pb pulse_b det_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* on at the foot of the stack, so that awake the inner node sits at vss rather than where leakage leaves it
xpulse_na pulse_b det_b pulse_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xpulse_nb pulse_mid on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpulse_p pulse pulse_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpulse_n pulse pulse_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends lna_wake
