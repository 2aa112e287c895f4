* current steering: bit n is 2^n copies of one unit cell, each with its own driver
.subckt penrill_steer d0 d1 d2 d3 d4 vc on0 on1 on2 on3 on4 vdd vss

* bit 0
xu0_0 d0 vc on0 vdd vss penrill_steer_unit

* bit 1
xu1_0 d1 vc on1 vdd vss penrill_steer_unit
xu1_1 d1 vc on1 vdd vss penrill_steer_unit

* bit 2
xu2_0 d2 vc on2 vdd vss penrill_steer_unit
xu2_1 d2 vc on2 vdd vss penrill_steer_unit
xu2_2 d2 vc on2 vdd vss penrill_steer_unit
xu2_3 d2 vc on2 vdd vss penrill_steer_unit

* bit 3
xu3_0 d3 vc on3 vdd vss penrill_steer_unit
xu3_1 d3 vc on3 vdd vss penrill_steer_unit
xu3_2 d3 vc on3 vdd vss penrill_steer_unit
xu3_3 d3 vc on3 vdd vss penrill_steer_unit
xu3_4 d3 vc on3 vdd vss penrill_steer_unit
xu3_5 d3 vc on3 vdd vss penrill_steer_unit
xu3_6 d3 vc on3 vdd vss penrill_steer_unit
xu3_7 d3 vc on3 vdd vss penrill_steer_unit

* bit 4
xu4_0 d4 vc on4 vdd vss penrill_steer_unit
xu4_1 d4 vc on4 vdd vss penrill_steer_unit
xu4_2 d4 vc on4 vdd vss penrill_steer_unit
xu4_3 d4 vc on4 vdd vss penrill_steer_unit
xu4_4 d4 vc on4 vdd vss penrill_steer_unit
xu4_5 d4 vc on4 vdd vss penrill_steer_unit
xu4_6 d4 vc on4 vdd vss penrill_steer_unit
xu4_7 d4 vc on4 vdd vss penrill_steer_unit
xu4_8 d4 vc on4 vdd vss penrill_steer_unit
xu4_9 d4 vc on4 vdd vss penrill_steer_unit
xu4_10 d4 vc on4 vdd vss penrill_steer_unit
xu4_11 d4 vc on4 vdd vss penrill_steer_unit
xu4_12 d4 vc on4 vdd vss penrill_steer_unit
xu4_13 d4 vc on4 vdd vss penrill_steer_unit
xu4_14 d4 vc on4 vdd vss penrill_steer_unit
xu4_15 d4 vc on4 vdd vss penrill_steer_unit
.ends penrill_steer

.subckt penrill_steer_unit d vc on vdd vss

* phase split
* the pass gate stands in for the inverter's delay, so both output stages start together
* minimum-length devices, a few fF on the bit line per cell
xsplit_n on_n on vss vss sg13_lv_nmos w=0.5u l=0.13u
xsplit_p on_n on vdd vdd sg13_lv_pmos w=1u l=0.13u
xpass_n on_d vdd on vss sg13_lv_nmos w=0.5u l=0.13u
xpass_p on_d vss on vdd sg13_lv_pmos w=0.5u l=0.13u

* output stages, make before break
* A gate falls only once the other gate has passed the threshold of the thick-oxide nmos, near
* the level at which its switch conducts, so the unit drain always has a path. A pmos that held
* each risen gate would close a latch, and the operating point of the fs and noise decks then
* fails, so there is none.
* rise: 0.3/1 charges the switch gate in about 5 ns, so the gate-drain feedthrough of 16 rising
* gates stays near 1 LSB of the low range
* fall: 1/0.13 and the thick-oxide 1/0.45 let the gate fall within a few ns once triggered. A
* slower fall leaves both switches on for longer, and at tt and ff the dump switch then lifts
* the unit drain above vc.
xon_rise gate_on on_n vdd vdd sg13_lv_pmos w=0.3u l=1u
xon_fall gate_on on_n on_x vss sg13_lv_nmos w=1u l=0.13u
xon_wait on_x gate_off vss vss sg13_hv_nmos w=1u l=0.45u
xoff_rise gate_off on_d vdd vdd sg13_lv_pmos w=0.3u l=1u
xoff_fall gate_off on_d off_x vss sg13_lv_nmos w=1u l=0.13u
xoff_wait off_x gate_on vss vss sg13_hv_nmos w=1u l=0.45u

* switches
* 28/1 carries the 256 uA unit with 0.58 V gate-source at ss, 85 C, 1.08 V, with body effect.
* Both switches are equal, since a narrower dump switch moves the unit drain further between
* the two states and adds to the carry error.
xon vc gate_on d vss sg13_lv_nmos w=28u l=1u ng=4
xoff vdd gate_off d vss sg13_lv_nmos w=28u l=1u ng=4

* gate wires
xc_on gate_on vss cparasitic c=3f
xc_off gate_off vss cparasitic c=3f
.ends penrill_steer_unit
