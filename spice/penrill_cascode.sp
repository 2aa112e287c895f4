* output cascode with its replica bias
.subckt penrill_cascode vc pin ga cas_off low_range vdd vddio vss

* output device, 124 fingers of 8 um, about 0.12 V overdrive at 7.94 mA
xcas pin vcas vc vss sg13_hv_nmos w=992u l=0.45u ng=124

* replica current
* a lone thick-oxide copy of the finger's threshold device, so its drain may sit near vddio.
* It runs a few percent above one finger's current, which moves vcas by millivolts only.
xfinger mirror ga vss vss sg13_hv_nmos w=30u l=1.6u ng=2
xmirror_in mirror mirror vddio vddio sg13_hv_pmos w=20u l=1u ng=2
xmirror_out vcas mirror vddio vddio sg13_hv_pmos w=20u l=1u ng=2

* replica stack
* one output finger at the output's current density, on a level that stands for vc
xreplica vcas vcas vcrep vss sg13_hv_nmos w=8u l=0.45u

* vc level
* four thin-oxide diodes, which move about 0.1 V over process and temperature where the hv
* diode moved 0.18 V. Each carries 16 uA in both ranges: three are switched out in the low
* range, where one finger's current is a quarter. The fourth has a switch held on, so every
* leg sees the same drop. The width is steep near 1.35 um (10% moves vc by 20 mV), so
* it centres vc in its window and must be retuned with any change here.
xinv low_range_n low_range vdd vss sg13g2_inv_1
xlevel0 vcrep vcrep level0 vss sg13_lv_nmos w=1.35u l=3u
xlevel1 vcrep vcrep level1 vss sg13_lv_nmos w=1.35u l=3u
xlevel2 vcrep vcrep level2 vss sg13_lv_nmos w=1.35u l=3u
xlevel3 vcrep vcrep level3 vss sg13_lv_nmos w=1.35u l=3u
* switches drop about 3 mV at 16 uA
xkeep0 level0 vdd vss vss sg13_lv_nmos w=4u l=0.13u
xselect1 level1 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u
xselect2 level2 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u
xselect3 level3 low_range_n vss vss sg13_lv_nmos w=4u l=0.13u

* pull-down
* sinks the replica current with vcas near 10 mV while the sink is off or vdd is absent
xoff vcas cas_off vss vss sg13_hv_nmos w=4u l=0.45u

* wire loads
xc_vcas vcas vss cparasitic c=60f
xc_mirror mirror vss cparasitic c=20f
xc_select low_range_n vss cparasitic c=5f
.ends penrill_cascode
