* output cascode with its replica bias, and the dump cascode with its own
.subckt penrill_cascode vc vdump pin ga cas_en cas_off vdd_absent low_range idle vdd vddio vss

* output device, 124 fingers of 8 um, about 0.12 V overdrive at 7.94 mA
xcas pin vcas vc vss sg13_hv_nmos w=992u l=0.45u ng=124

* replica current
* a lone thick-oxide copy of the finger's threshold device, so its drain may sit near vddio.
* It runs a few percent above one finger's current, which moves vcas by millivolts only.
xfinger mirror ga finger vss sg13_hv_nmos w=30u l=1.6u ng=2
* Both copies stop while the sink is idle, and with vdd absent, through this switch in the
* finger's source. At 20/0.13 it drops about 3 mV at the high range's 66 uA, which moves the
* copy's current by about 2 %.
xrun run idle vdd vss sg13g2_inv_1
xstop finger run vss vss sg13_lv_nmos w=20u l=0.13u ng=2
xmirror_in mirror mirror vddio vddio sg13_hv_pmos w=20u l=1u ng=2
xmirror_out vcas mirror vddio vddio sg13_hv_pmos w=20u l=1u ng=2

* replica stack
* one output finger at the output's current density, on a level that stands for vc
xreplica vcas vcas vcrep vss sg13_hv_nmos w=8u l=0.45u

* vc level
* four thin-oxide pMOS diodes, each carrying 16 uA in both ranges: three are switched out in
* the low range, where one finger's current is a quarter. At 7.6/3 um and 16 uA the pMOS sits
* close to its zero-temperature-coefficient point, so the level moves 10 to 17 mV from -20 to 85 C
* and about 100 mV with process, where the nMOS diodes it replaced moved 170 mV in all. The
* width centres vc in its window (10% moves it by about 24 mV).
xinv low_range_n low_range vdd vss sg13g2_inv_1
xlevel0 level0 level0 vcrep vcrep sg13_lv_pmos w=7.6u l=3u
xlevel1 level1 level1 vcrep vcrep sg13_lv_pmos w=7.6u l=3u
xlevel2 level2 level2 vcrep vcrep sg13_lv_pmos w=7.6u l=3u
xlevel3 level3 level3 vcrep vcrep sg13_lv_pmos w=7.6u l=3u
* switches drop about 3 mV at 16 uA. The shunts, small since they carry no current, short the
* diodes that are switched out, because a floating diode node stalled every dc point at ss_cold
* in gmin stepping.
xkeep0 level0 vdd vss vss sg13_lv_nmos w=4u l=0.13u
xselect1 level1 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u
xshunt1 level1 low_range_n vcrep vcrep sg13_lv_pmos w=1u l=0.13u
xselect2 level2 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u
xshunt2 level2 low_range_n vcrep vcrep sg13_lv_pmos w=1u l=0.13u
xselect3 level3 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u
xshunt3 level3 low_range_n vcrep vcrep sg13_lv_pmos w=1u l=0.13u

* pull-downs
* sink the replica current with vcas near 10 mV while the sink is off or vdd is absent
xoff vcas cas_off vss vss sg13_hv_nmos w=4u l=0.45u
* The level shifter's high level lags vddio by a threshold while vddio ramps, so this
* core-domain copy holds vcas down whenever vdd is up and cas_en low. It is wide because
* its gate sees only vdd, near the hv threshold at ss_cold. Its gate rises through a weak
* 0.3/2 pmos: driven by a kit inverter it snapped vcas down at the step to code 0 and coupled
* 154 uA into the pin through the cascode's gate-drain capacitance (tt, low range), 85 uA now,
* as much as with the first level shifter alone.
xslow_rise cas_en_n cas_en vdd vdd sg13_lv_pmos w=0.3u l=2u
xfast_fall cas_en_n cas_en vss vss sg13_lv_nmos w=1u l=0.13u
xoff_core vcas cas_en_n vss vss sg13_hv_nmos w=10u l=0.45u ng=2
* A third pull-down, driven straight from idle, stops the sink when en falls. It does not act at
* the step from code 1 to 0, where idle stays low, so that step keeps the slow gate above. At
* 10 um the pin took 7.5 to 8.9 ns at the ss corners to fall under 1 %, and 5.8 to 6.6 ns at 20 um.
xidle_cas vcas idle vss vss sg13_hv_nmos w=20u l=0.45u ng=4

* dump cascode
* The dumped current flows to vdd through a copy of the output device on a copy of its bias,
* so vdump sits where vc sits at the same current, and the two meet at the major carry. It
* stays on while the sink is disabled or at code 0, so the array keeps its operating point,
* and its drain at vdd leaves it 0.24 V at ss_hot with every unit dumped in the high range (the
* one operating point checked), against about 0.12 V of overdrive at full scale.
xdump vdd vcasd vdump vss sg13_hv_nmos w=992u l=0.45u ng=124
xmirror_dump vcasd mirror vddio vddio sg13_hv_pmos w=20u l=1u ng=2
* 5 um where the output's replica has 8 um: the dump cascode has 0.5 V across it where the
* output has 1.2 V, and with an equal replica vdump sat 11 to 34 mV under vc at the major
* carry. While both switches of a cell conduct, that offset tilts the unit's split toward vc,
* and over 31 cells it moved the pin by about 1.5 LSB in the low range at ff_hot.
xreplica_dump vcasd vcasd vcrepd vss sg13_hv_nmos w=5u l=0.45u
* the same four diodes and switches as the output's level
xleveld0 leveld0 leveld0 vcrepd vcrepd sg13_lv_pmos w=7.6u l=3u
xleveld1 leveld1 leveld1 vcrepd vcrepd sg13_lv_pmos w=7.6u l=3u
xleveld2 leveld2 leveld2 vcrepd vcrepd sg13_lv_pmos w=7.6u l=3u
xleveld3 leveld3 leveld3 vcrepd vcrepd sg13_lv_pmos w=7.6u l=3u
xkeepd0 leveld0 vdd vss vss sg13_lv_nmos w=4u l=0.13u
xselectd1 leveld1 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u
xshuntd1 leveld1 low_range_n vcrepd vcrepd sg13_lv_pmos w=1u l=0.13u
xselectd2 leveld2 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u
xshuntd2 leveld2 low_range_n vcrepd vcrepd sg13_lv_pmos w=1u l=0.13u
xselectd3 leveld3 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u
xshuntd3 leveld3 low_range_n vcrepd vcrepd sg13_lv_pmos w=1u l=0.13u
* With vdd absent the level switches are off, and this sinks the copy's current so that vcasd
* stays low and no gate-source voltage above the kit's rating appears on the dump cascode.
xabsent vcasd vdd_absent vss vss sg13_hv_nmos w=4u l=0.45u
* With the copies stopped vcasd floated near 0.5 V, where the dump cascode leaked 7.6 uA from
* vdd into the off dump switches at ff_hot, so it is held low while idle.
xidle_dump vcasd idle vss vss sg13_hv_nmos w=4u l=0.45u

* wire loads
xc_vcas vcas vss cparasitic c=60f
xc_vcasd vcasd vss cparasitic c=60f
xc_mirror mirror vss cparasitic c=20f
xc_select low_range_n vss cparasitic c=5f
xc_run run vss cparasitic c=5f
.ends penrill_cascode
