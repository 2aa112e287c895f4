* current steering, one switch pair a bit
.subckt penrill_steer d0 d1 d2 d3 d4 vc on0 on1 on2 on3 on4 vdd vss

* Make before break without a latch: each switch turns on from its input at once and turns
* off only when a delayed copy agrees, so both switches conduct for the delay cell's time and
* a unit drain never floats. A cross-coupled nand latch did the same but stalled the dc solve.
*
* Switches are 14 um wide per unit at l = 1 um, where the halo leaves a low threshold: bit 4
* carries 4.1 mA with about 0.65 V gate-source at ss_cold, which holds the unit drains 0.05 V
* above the finger's knee. Both switches of a pair are equal, so a unit's drain voltage hardly
* moves when it is steered.
*
* Each buffer's drive grows with the switch gate that it loads: buf_1 for the 14 and 28 um
* gates of bits 0 and 1, then buf_2, buf_4 and buf_8 as the gate doubles.

* bit 0, 1 unit
xdelay0 on0_late on0 vdd vss sg13g2_dlygate4sd1_1
xor0 drive_on0 on0 on0_late vdd vss sg13g2_or2_1
xnand0 drive_off0 on0 on0_late vdd vss sg13g2_nand2_1
xbuf_on0 gate_on0 drive_on0 vdd vss sg13g2_buf_1
xbuf_off0 gate_off0 drive_off0 vdd vss sg13g2_buf_1
xon0 vc gate_on0 d0 vss sg13_lv_nmos w=14u l=1u ng=2
xoff0 vdd gate_off0 d0 vss sg13_lv_nmos w=14u l=1u ng=2

* bit 1, 2 units
xdelay1 on1_late on1 vdd vss sg13g2_dlygate4sd1_1
xor1 drive_on1 on1 on1_late vdd vss sg13g2_or2_1
xnand1 drive_off1 on1 on1_late vdd vss sg13g2_nand2_1
xbuf_on1 gate_on1 drive_on1 vdd vss sg13g2_buf_1
xbuf_off1 gate_off1 drive_off1 vdd vss sg13g2_buf_1
xon1 vc gate_on1 d1 vss sg13_lv_nmos w=28u l=1u ng=4
xoff1 vdd gate_off1 d1 vss sg13_lv_nmos w=28u l=1u ng=4

* bit 2, 4 units
xdelay2 on2_late on2 vdd vss sg13g2_dlygate4sd1_1
xor2 drive_on2 on2 on2_late vdd vss sg13g2_or2_1
xnand2 drive_off2 on2 on2_late vdd vss sg13g2_nand2_1
xbuf_on2 gate_on2 drive_on2 vdd vss sg13g2_buf_2
xbuf_off2 gate_off2 drive_off2 vdd vss sg13g2_buf_2
xon2 vc gate_on2 d2 vss sg13_lv_nmos w=56u l=1u ng=8
xoff2 vdd gate_off2 d2 vss sg13_lv_nmos w=56u l=1u ng=8

* bit 3, 8 units
xdelay3 on3_late on3 vdd vss sg13g2_dlygate4sd1_1
xor3 drive_on3 on3 on3_late vdd vss sg13g2_or2_1
xnand3 drive_off3 on3 on3_late vdd vss sg13g2_nand2_1
xbuf_on3 gate_on3 drive_on3 vdd vss sg13g2_buf_4
xbuf_off3 gate_off3 drive_off3 vdd vss sg13g2_buf_4
xon3 vc gate_on3 d3 vss sg13_lv_nmos w=112u l=1u ng=16
xoff3 vdd gate_off3 d3 vss sg13_lv_nmos w=112u l=1u ng=16

* bit 4, 16 units
xdelay4 on4_late on4 vdd vss sg13g2_dlygate4sd1_1
xor4 drive_on4 on4 on4_late vdd vss sg13g2_or2_1
xnand4 drive_off4 on4 on4_late vdd vss sg13g2_nand2_1
* strongest buffer for the 0.2 mm by 1 um gate
xbuf_on4 gate_on4 drive_on4 vdd vss sg13g2_buf_8
xbuf_off4 gate_off4 drive_off4 vdd vss sg13g2_buf_8
xon4 vc gate_on4 d4 vss sg13_lv_nmos w=224u l=1u ng=32
xoff4 vdd gate_off4 d4 vss sg13_lv_nmos w=224u l=1u ng=32

* gate wires
xc_on0 gate_on0 vss cparasitic c=5f
xc_off0 gate_off0 vss cparasitic c=5f
xc_on1 gate_on1 vss cparasitic c=8f
xc_off1 gate_off1 vss cparasitic c=8f
xc_on2 gate_on2 vss cparasitic c=12f
xc_off2 gate_off2 vss cparasitic c=12f
xc_on3 gate_on3 vss cparasitic c=20f
xc_off3 gate_off3 vss cparasitic c=20f
xc_on4 gate_on4 vss cparasitic c=35f
xc_off4 gate_off4 vss cparasitic c=35f
.ends penrill_steer
