* lna_bias
.subckt lna_bias iref trim3 trim2 trim1 trim0 sense vbn2 vcas vbp2 vbs vg3 iref_gate on off pulse pulse_b vdd
+ vss

* TRIM BUFFERS
* Two inverters per pin, so a pin above vdd/2 turns its switches on.
xtrim3_invp trim3_b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrim3_invn trim3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim3_bufp trim3_on trim3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrim3_bufn trim3_on trim3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim2_invp trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrim2_invn trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim2_bufp trim2_on trim2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrim2_bufn trim2_on trim2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim1_invp trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrim1_invn trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim1_bufp trim1_on trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrim1_bufn trim1_on trim1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim0_invp trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrim0_invn trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrim0_bufp trim0_on trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrim0_bufn trim0_on trim0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* REFERENCE MIRROR
* Every NMOS mirror is built of 1u by 4u fingers, because the narrow-width shift of the
* threshold differs between corners.
* The pin reaches the diode through a series switch, so in power-down the chip's reference rises
* to its compliance and sinks nothing, while the mirror gates are held at vss. The switch drops
* about 20 mV at 20 uA and lies outside the diode's loop.
xref_switch iref on iref_gate vss sg13_lv_nmos w=2u l=0.13u ng=1
xref iref_gate iref_gate vss vss sg13_lv_nmos w=12u l=4u ng=12
xpbias_sink pbias iref_gate vss vss sg13_lv_nmos w=6u l=4u ng=6
* PMOS fingers stay at 10u or less, because the model loses current per width above about 14u.
xpbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2

* CURRENT DAC
* Each unit of two reference fingers sinks 3.33 uA from the vbp2 diode, 53 uA at code 8.
* Eight fixed units make I(M2) = I0 (8 + code)/16, 0.5 to 1.44 of I0, so a step near the nulls
* (codes 5 to 11 over the corners) stays under 7% of I(M2). The fixed units have an always-on
* switch, so every unit sees the same drain voltage.
* FIXED UNITS
xunit0 unit0 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch0 vbp2 vdd unit0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit1 unit1 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch1 vbp2 vdd unit1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit2 unit2 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch2 vbp2 vdd unit2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit3 unit3 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch3 vbp2 vdd unit3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit4 unit4 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch4 vbp2 vdd unit4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit5 unit5 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch5 vbp2 vdd unit5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit6 unit6 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch6 vbp2 vdd unit6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit7 unit7 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch7 vbp2 vdd unit7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* TRIM3 UNITS
xunit12 unit12 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch12 vbp2 trim3_on unit12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit13 unit13 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch13 vbp2 trim3_on unit13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit14 unit14 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch14 vbp2 trim3_on unit14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit15 unit15 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch15 vbp2 trim3_on unit15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit16 unit16 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch16 vbp2 trim3_on unit16 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit17 unit17 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch17 vbp2 trim3_on unit17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit18 unit18 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch18 vbp2 trim3_on unit18 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit19 unit19 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch19 vbp2 trim3_on unit19 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* TRIM2 UNITS
xunit20 unit20 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch20 vbp2 trim2_on unit20 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit21 unit21 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch21 vbp2 trim2_on unit21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit22 unit22 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch22 vbp2 trim2_on unit22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit23 unit23 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch23 vbp2 trim2_on unit23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* TRIM1 UNITS
xunit24 unit24 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch24 vbp2 trim1_on unit24 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunit25 unit25 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch25 vbp2 trim1_on unit25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* TRIM0 UNIT
xunit26 unit26 iref_gate vss vss sg13_lv_nmos w=2u l=4u ng=2
xswitch26 vbp2 trim0_on unit26 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* LOAD REFERENCE
* The diode has the density of Mb2 at 1:22, and the four legs that feed the replica make
* Mb2 carry 0.6 I(M2) at every code. Every device on vbp2 has Mb2's L = 1 um.
xload_diode vbp2 vbp2 vdd vdd sg13_lv_pmos w=9.6u l=1u ng=8
xload_leg0 vbn2 vbp2 vdd vdd sg13_lv_pmos w=7.24u l=1u ng=1
xload_leg1 vbn2 vbp2 vdd vdd sg13_lv_pmos w=7.24u l=1u ng=1
xload_leg2 vbn2 vbp2 vdd vdd sg13_lv_pmos w=7.24u l=1u ng=1
xload_leg3 vbn2 vbp2 vdd vdd sg13_lv_pmos w=7.24u l=1u ng=1

* M2 REPLICA
* Eight fingers of M2 and four of M2b, 1:12. At gm/Id 17 a finger's current mismatch is about
* twice what it was at gm/Id 9, so the replica takes 150 uA at code 8 to hold its share of the
* spread in gm2/gm3 under 2%. The replica cascode takes the unfiltered vcas, so vbn2 is up
* before the vcas filter settles.
xreplica_cascode0 vbn2 vcas_unfiltered replica_drain vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica_cascode1 vbn2 vcas_unfiltered replica_drain vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica_cascode2 vbn2 vcas_unfiltered replica_drain vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica_cascode3 vbn2 vcas_unfiltered replica_drain vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica0 replica_drain vbn2 vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica1 replica_drain vbn2 vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica2 replica_drain vbn2 vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica3 replica_drain vbn2 vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica4 replica_drain vbn2 vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica5 replica_drain vbn2 vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica6 replica_drain vbn2 vss vss sg13_lv_nmos w=5u l=0.2u ng=1
xreplica7 replica_drain vbn2 vss vss sg13_lv_nmos w=5u l=0.2u ng=1

* CASCODE BIAS
* The diode has M2b's current density, so vcas follows the gate voltage of M2b over the codes,
* and d2 sits near the foot. The foot's 7.5 kohm carries a fixed 20 uA and the diode's 4 to
* 11 uA, so d2 stays at 0.21 to 0.25 V from code 0 to 15, with M2 and M2b each at least 65 mV
* above saturation.
xcascode_source vcas_unfiltered vbp2 vdd vdd sg13_lv_pmos w=1.39u l=1u ng=1
xcascode_diode vcas_unfiltered vcas_unfiltered cascode_foot vss sg13_lv_nmos w=1u l=0.2u ng=1
xcascode_offset cascode_foot pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4
xcascode_resistor cascode_foot vss vss rppd w=1u l=28.5u

* CASCODE FILTER
* M2b has no gate filter in lna_cancel, and without this one the bias noise raised the noise
* figure at 10 MHz by about 3 dB. 200 kohm and 4.8 pF put the corner near 170 kHz.
xcascode_filter vcas_unfiltered vcas vss rhigh w=0.5u l=73u
xcascode_cap0 vcas vss cap_cmim w=40u l=40u
xcascode_cap1 vcas vss cap_cmim w=40u l=40u

* OUTPUT LEVEL
* 43 uA keeps vg3 stiff against the gate network of the adder, and 10.3 kohm puts out near 0.46 V.
xlevel_source vg3 pbias vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xlevel_diode vg3 vg3 level vss sg13_lv_nmos w=8u l=0.3u ng=2
xlevel_resistor level vss vss rppd w=1u l=39.75u

* FOLLOWER REPLICA
* A copy of M3, 1:1, with its drain on vdd as M3 has, because at L=0.3u the current still
* depends strongly on VDS. At 1:2 the pair alone spread gm3 by 2.4% over mismatch. Its source
* is the servo reference, and the 110 uA sink sits near the drain voltage of the reference diode.
xfollower vdd vg3 out_ref vss sg13_lv_nmos w=24u l=0.3u ng=2
xfollower_sink out_ref iref_gate vss vss sg13_lv_nmos w=66u l=4u ng=66

* SERVO
* Out above out_ref turns the sense input off, so vbs rises and Mbs gives less current.
* The compensation capacitor is on the Mbs gate in lna_cancel.
* The sense filter pole is near 1 MHz with the input gate.
xsense_resistor sense sense_filtered vss rhigh w=0.5u l=60u
xsense_cap sense_filtered vss cap_cmim w=20u l=20u
* A 1.5 uA tail, large inputs for offset, and input bodies on the tail for headroom at 1.14 V
xtail tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xinput_sense mirror sense_filtered tail tail sg13_lv_pmos w=20u l=2u ng=2
xinput_ref servo_out out_ref tail tail sg13_lv_pmos w=20u l=2u ng=2
* Long mirror for a low gm/Id
xmirror_diode mirror mirror vss vss sg13_lv_nmos w=3u l=16u ng=1
xmirror_out servo_out mirror vss vss sg13_lv_nmos w=3u l=16u ng=1
* The output reaches vbs through a gate that opens in power-down. vbs then follows the Mbs gate to vdd
* through rfs, and no current runs back through the input pair into the mirror.
xservo_on_n servo_out on vbs vss sg13_lv_nmos w=1u l=0.13u ng=1
xservo_on_p servo_out off vbs vdd sg13_lv_pmos w=1u l=0.13u ng=1

* POWER-DOWN
* Every mirror and the servo are cut at their gates: the NMOS gates to vss, the PMOS gates to vdd.
xref_off iref_gate off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpbias_off pbias on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xvbp2_off vbp2 on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xvbn2_off vbn2 off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xvg3_off vg3 off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WAKE
* The cascode filter is bypassed during the wake pulse, so vcas is up with vbn2.
xcascode_wake_n vcas_unfiltered pulse vcas vss sg13_lv_nmos w=1u l=0.13u ng=1
xcascode_wake_p vcas_unfiltered pulse_b vcas vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SERVO PRESET
* During the pulse the servo output is held at the gate voltage of a 1:48 copy of Mbs. Its sink is a
* 4 um copy of an M2 finger on vbn2, so its current follows the code as the servo share does (about a
* 48th of it), and after the pulse the servo corrects some 20 mV at most instead of slewing the Mbs gate
* down from vdd at 1.5 uA.
xpreset preset preset vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* Between pulses the preset gate is held at vdd rather than left floating on leakage
xpreset_idle preset pulse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpreset_switch preset pulse preset_foot vss sg13_lv_nmos w=1u l=0.13u ng=1
xpreset_sink preset_foot vbn2 vss vss sg13_lv_nmos w=4u l=0.2u ng=1
xpreset_n vbs pulse preset vss sg13_lv_nmos w=1u l=0.13u ng=1
xpreset_p vbs pulse_b preset vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_bias
