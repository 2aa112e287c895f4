* current steering: bit n is 2^n copies of one unit cell, each with its own driver
.subckt penrill_steer d0 d1 d2 d3 d4 vc vdump on0 on1 on2 on3 on4 idle vdd vss

* bit 0
xu0_0 d0 vc vdump on0 idle vdd vss penrill_steer_unit

* bit 1
xu1_0 d1 vc vdump on1 idle vdd vss penrill_steer_unit
xu1_1 d1 vc vdump on1 idle vdd vss penrill_steer_unit

* bit 2
xu2_0 d2 vc vdump on2 idle vdd vss penrill_steer_unit
xu2_1 d2 vc vdump on2 idle vdd vss penrill_steer_unit
xu2_2 d2 vc vdump on2 idle vdd vss penrill_steer_unit
xu2_3 d2 vc vdump on2 idle vdd vss penrill_steer_unit

* bit 3
xu3_0 d3 vc vdump on3 idle vdd vss penrill_steer_unit
xu3_1 d3 vc vdump on3 idle vdd vss penrill_steer_unit
xu3_2 d3 vc vdump on3 idle vdd vss penrill_steer_unit
xu3_3 d3 vc vdump on3 idle vdd vss penrill_steer_unit
xu3_4 d3 vc vdump on3 idle vdd vss penrill_steer_unit
xu3_5 d3 vc vdump on3 idle vdd vss penrill_steer_unit
xu3_6 d3 vc vdump on3 idle vdd vss penrill_steer_unit
xu3_7 d3 vc vdump on3 idle vdd vss penrill_steer_unit

* bit 4
xu4_0 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_1 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_2 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_3 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_4 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_5 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_6 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_7 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_8 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_9 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_10 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_11 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_12 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_13 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_14 d4 vc vdump on4 idle vdd vss penrill_steer_unit
xu4_15 d4 vc vdump on4 idle vdd vss penrill_steer_unit
.ends penrill_steer

.subckt penrill_steer_unit d vc vdump on idle vdd vss

* phase split
* the pass gate stands in for the inverter's delay, so both output stages start together
* minimum-length devices, a few fF on the bit line per cell
xsplit_n on_n on vss vss sg13_lv_nmos w=0.5u l=0.13u
xsplit_p on_n on vdd vdd sg13_lv_pmos w=1u l=0.13u
xpass_n on_d vdd on vss sg13_lv_nmos w=0.5u l=0.13u
xpass_p on_d vss on vdd sg13_lv_pmos w=0.5u l=0.13u

* output stages, make before break
* A gate falls only once the other gate has risen near its clamp: its pull-down runs through a
* weak thick-oxide wait device gated by the other gate, which passes little current until that
* gate is well above its threshold. Both switches then conduct together for some ns, saturated
* under the clamps below, so the unit current splits by the two gates and not by vc against
* vdump. A faster fall (a 1/0.45 wait device) let the falling gate drop to the
* rising one's level, about 0.95 V, where neither switch carries the unit current at 0.72 V on
* the drain: the unit drains fell by 0.2 V, and their recharge from vc gave the low-range carry
* glitch of 2.4 LSB at tt. A pmos that held each risen gate would close a latch, and the
* operating point of the fs and noise decks then fails, so there is none.
* rise: 0.3/1.5 charges the switch gate in about 15 ns (10 to 90 %, tt), so the gate-drain
* feedthrough of 16 rising gates stays under 1 LSB of the low range
* fall: 1/0.13 under a 0.3/1.5 thick-oxide wait device, about 22 ns (90 to 10 %, tt), starting
* some 20 ns after the bit edge, once the rising gate is near its clamp. The clamp alone takes
* the first 0.1 V off the falling gate as soon as its rise device turns off.
xon_rise gate_on on_n rise vdd sg13_lv_pmos w=0.3u l=1.5u
xon_fall gate_on on_n on_x vss sg13_lv_nmos w=1u l=0.13u
xon_wait on_x gate_off vss vss sg13_hv_nmos w=0.3u l=1.5u
xoff_rise gate_off on_d rise vdd sg13_lv_pmos w=0.3u l=1.5u
xoff_fall gate_off on_d off_x vss sg13_lv_nmos w=1u l=0.13u
xoff_wait off_x gate_on vss vss sg13_hv_nmos w=0.3u l=1.5u

* idle
* While the sink is disabled both gates are pulled low and the rise devices lose their supply,
* so the unit carries nothing. The output gate falls slowly, in 25 to 28 ns at tt, because its
* channel charge goes to vc: a 1/0.13 pull-down dropped it in under 1 ns, and the cascode passed
* a 1.1 mA spike to the pin at tt, 4.3 LSB in the high range and 20 LSB in the low range. The
* cascode's own idle pull-down stops the pin first. The header is wide beside the 0.3/1.5 rise
* devices, so the rise time is theirs.
xheader rise idle vdd vdd sg13_lv_pmos w=1u l=0.13u
xidle_on gate_on idle vss vss sg13_lv_nmos w=0.3u l=8u
xidle_off gate_off idle vss vss sg13_lv_nmos w=1u l=0.13u

* switches
* 28/1 carries the 256 uA unit with 0.58 V gate-source at ss, 85 C, 1.08 V, with body effect.
* Both switches are equal, and the dump switch drains into vdump, which the dump cascode holds
* near vc: the unit drain then moves by 4 mV between the two states at codes 15 and 16 (tt, low
* range), where it moved by 0.15 to 0.45 V with the dump switch drained into vdd.
xon vc gate_on d vss sg13_lv_nmos w=28u l=1u ng=4
xoff vdump gate_off d vss sg13_lv_nmos w=28u l=1u ng=4

* clamps
* Each gate is held near the lower of vc and vdump plus a pMOS threshold, so both switches stay
* saturated through a handover wherever that level lies under vdd (fast corners, low range).
* With the gates at vdd both switches conducted in triode at the top of the handover, and at
* ff_hot in the low range vc and vdump differ by tens of mV with the code, which tilted the split
* by up to 2.2 LSB (design notes, 'Carry glitches in the low range'). Only their gates touch vc
* and vdump. The clamp current, that of the rise device near the top, is about 0.9 uA a cell at
* tt and 3 uA at ff_hot.
xclamp_on_vc gate_on vc vss vdd sg13_lv_pmos w=4u l=0.5u
xclamp_on_vdump gate_on vdump vss vdd sg13_lv_pmos w=4u l=0.5u
xclamp_off_vc gate_off vc vss vdd sg13_lv_pmos w=4u l=0.5u
xclamp_off_vdump gate_off vdump vss vdd sg13_lv_pmos w=4u l=0.5u

* gate wires
xc_on gate_on vss cparasitic c=3f
xc_off gate_off vss cparasitic c=3f
.ends penrill_steer_unit
