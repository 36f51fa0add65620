* lna_cancel
.subckt lna_cancel in out vbn2 vcas vbp2 vbs on off off_late pulse pulse_b vdd vss

* GATE COUPLING
* Cc2 of about 22 pF and Rb2 of about 47 kohm. Rb2's noise at out falls as 1/(Rb2 Cc2^2), while
* start-up grows with Rb2 Cc2, so the capacitance is doubled at the same 0.9 us. Same units as
* Cc3 and Rb3. The Rb2 units are 35 um long rather than 30 um for the noise at 1 MHz, which takes
* start-up at slow_cold to about 17.8 us and leaves 2 us of the limit to the extraction.
xcc2a in g2 cap_cmim w=60u l=60u
xcc2b in g2 cap_cmim w=60u l=60u
xcc2c in g2 cap_cmim w=60u l=60u
xcc2d in g2 cap_cmim w=60u l=60u
xrb2a g2 vbn2 vss rhigh w=0.5u l=35u
xrb2b g2 vbn2 vss rhigh w=0.5u l=35u

* CANCELING DEVICE AND CASCODE
* gm2 of about 32 mS at 1.9 mA, gm/Id near 17 and close to M3's inversion level, so gm2/gm3
* follows the mirrors' current ratio over temperature. L = 0.2 um, since the halo leaves no more
* current per width at 0.13 um. The cascode is needed because gm/gds of a plain sg13_lv_nmos is
* only 14 to 18 at any length, and it keeps M2's Miller capacitance off X. Half of M2's width is
* enough for M2b, and its drain loads out less.
xm2 d2 g2 vss vss sg13_lv_nmos w=480u l=0.2u ng=96
xm2b out vcas d2 vss sg13_lv_nmos w=240u l=0.2u ng=48

* OUTPUT CURRENT SOURCE
* Mb2 carries 60% of I(M2) from a mirror that follows the code, which leaves the servo share at
* least 0.3 mA at code 0. L = 1 um keeps its flicker noise low and gm/gds high, and its current
* density sets vbp2, where the DAC units hang. Its gate filter must hold the gate still against
* Cgd, so about 7.5 pF plus Cgs.
xmb2 out gb2 vdd vdd sg13_lv_pmos w=210u l=1u ng=42
* Rfb of about 160 kohm, twice the unit, because its noise at out falls as 1/(Rfb Cfb^2) and a longer
* resistor costs no capacitor area. Three times the unit took start-up at slow_cold to 19.5 us.
xrfb gb2 vbp2 vss rhigh w=0.5u l=60u
xcfba gb2 vdd cap_cmim w=50u l=50u
xcfbb gb2 vdd cap_cmim w=50u l=50u

* SERVO SHARE
* The servo sets only this share (0.3 to 1.1 mA over corners and codes), so its loop
* needs no large gain. The servo's 21.6 pF compensation sits on the Mbs gate behind 80 kohm,
* which filters the resistor's noise to under 1% at 10 MHz. The zero near 90 kHz adds phase at
* the servo's unity gain. A quarter goes to vdd, so at power-up the divider starts gbs near its
* final value.
xmbs out gbs vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xrfs gbs vbs vss rhigh w=0.5u l=30u
xcomp0 gbs vss cap_cmim w=60u l=60u
xcomp1 gbs vss cap_cmim w=60u l=60u
xcomp2 gbs vss cap_cmim w=60u l=60u
xcomp3 gbs vdd cap_cmim w=60u l=60u

* POWER-DOWN
* Each output device's gate at its source. The g2 switch sinks the current of Cc2 while X falls at a wake.
xg2_off g2 off_late vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xvcas_off vcas off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xgb2_off gb2 on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgbs_off gbs on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* WAKE
* Rb2, Rfb and Rfs bypassed during the pulse, so Cc2 and both gate filters charge in well under a
* microsecond
xrb2_wake_n g2 pulse vbn2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xrb2_wake_p g2 pulse_b vbn2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrfb_wake_n gb2 pulse vbp2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xrfb_wake_p gb2 pulse_b vbp2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrfs_wake_n gbs pulse vbs vss sg13_lv_nmos w=1u l=0.13u ng=1
xrfs_wake_p gbs pulse_b vbs vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_cancel
