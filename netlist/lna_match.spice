* lna_match
.subckt lna_match in y fb vdd vss

* INVERTER
* L = 0.3 um, where Vth is lowest, so the self-biased input stays near vdd/2 at 1.14 V.
* About 0.28 mA gives gm1 near 4 mS, so Rin is close to 400 ohm with the loop gain of Rf, and
* the slow corners keep their match with the capacitance of the wider M2 on X.
xmn y in vss vss sg13_lv_nmos w=10u l=0.3u ng=5
xmp y in vdd vdd sg13_lv_pmos w=30u l=0.3u ng=10

* FEEDBACK
* Rf = 6 kohm: A = 1 + Rf/Rs = 16, and Rs/Rf is 0.07 of the noise factor.
xrf fb y vss rppd w=1u l=23u
* Cf of about 55 fF, so Rf Cf is close to Rs C_X and V(Y)/V(X) stays real in band.
xcf fb y cap_cmim w=6u l=6u
.ends lna_match
