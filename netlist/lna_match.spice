* lna_match
.subckt lna_match in y fb on off pulse pulse_b vdd vss

* INVERTER
* L = 0.3 um, where Vth is lowest, so the self-biased input stays near vdd/2 at 1.14 V.
* About 0.28 mA gives gm1 near 4 mS, so Rin is close to 400 ohm with the loop gain of Rf, and
* the slow corners keep their match with the capacitance of the wider M2 on X.
xmn y in source_n vss sg13_lv_nmos w=10u l=0.3u ng=5
xmp y in source_p vdd sg13_lv_pmos w=30u l=0.3u ng=10

* POWER-DOWN
* One switch in each half, so X and Y float and the electrode capacitor keeps its charge through a
* sleep. Each is about a fortieth of 1/gm of its device (about 10 ohm at the slow corners), because at a
* tenth the lost gm1 cost 0.8 dB of S11 at slow_hot, and the width costs only a few microns of row.
xswitch_n source_n on vss vss sg13_lv_nmos w=80u l=0.13u ng=16
xswitch_p source_p off vdd vdd sg13_lv_pmos w=240u l=0.13u ng=24

* FEEDBACK
* Rf = 6 kohm: A = 1 + Rf/Rs = 16, and Rs/Rf is 0.07 of the noise factor.
xrf fb y vss rppd w=1u l=23u
* Cf of about 55 fF, so Rf Cf is close to Rs C_X and V(Y)/V(X) stays real in band.
xcf fb y cap_cmim w=6u l=6u

* WAKE
* A gate across Rf, strong only while Y sits at a rail, which is when X is far from its operating
* point. At 8 um it wakes the slow_cold corner 1.5 us sooner than at 2 um, for about 10 fF more at X.
xrf_wake_n fb pulse y vss sg13_lv_nmos w=8u l=0.13u ng=1
xrf_wake_p fb pulse_b y vdd sg13_lv_pmos w=8u l=0.13u ng=1
.ends lna_match
