* range switch, three diode fingers joined to the diode in the low range
.subckt penrill_rangesw gr dsw low_range vdd vss

xinv low_range_n low_range vdd vss sg13g2_inv_1

* pmos only: gr sits near 0.9 V, which leaves an nmos gated from vdd no drive at ss_cold.
* 20/0.5 drops under 0.1 V at 48 uA and leaks little when off.
* The n-well sits on gr, not vdd, because with vdd at 0 V a well on vdd would forward-bias
* its junctions and pass the reference into the core supply.
xpass dsw low_range_n gr gr sg13_lv_pmos w=20u l=0.5u ng=2

* pulls the idle fingers' drains to vss in the high range, so they hold no charge that
* the next range change would dump onto gr
xidle dsw low_range_n vss vss sg13_lv_nmos w=0.5u l=0.5u

xc_gate low_range_n vss cparasitic c=10f
.ends penrill_rangesw
