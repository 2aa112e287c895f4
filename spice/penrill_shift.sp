* level shifter for the cascode enable, cas_off high while the sink is off or vdd is absent,
* vdd_absent high while vdd is absent
.subckt penrill_shift cas_en cas_off vdd_absent vdd vddio vss

xinv cas_en_n cas_en vdd vss sg13g2_inv_1

* limited rail
* The pair and the vdd detector run from rail, one body-biased thick-oxide threshold under
* vddio, so no gate here or on the pull-downs that they drive sees the full vddio: 2.48 to
* 2.65 V at vddio 3.6 V against the 3.3 V gate rating (stress bench, schematic).
xdrop vddio vddio rail vss sg13_hv_nmos w=4u l=0.45u
* a long bleed keeps the follower at its threshold while the latch draws nothing
xbleed rail rail vss vss sg13_hv_nmos w=0.3u l=20u
* holds the rail within about 0.2 V while the pair switches
xc_rail rail vss cap_cmim w=20u l=20u

* cross-coupled pair
* the pull-downs see only vdd on their gates, near the hv threshold at ss_cold, so they
* are wide and the loads long. The loads see only the rail, and at 0.5 um wide cas_off rose
* so slowly that the pin current took 16.5 ns to fall under 1 % when every bit and cas_en fell
* at ss_hot, where the first shifter on vddio took 11.5 ns and 1.5 um takes 11.9 ns
xpull_off cas_off cas_en vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xpull_on cas_on cas_en_n vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xload_off cas_off cas_on rail rail sg13_hv_pmos w=1.5u l=1u
xload_on cas_on cas_off rail rail sg13_hv_pmos w=1.5u l=1u

* vdd detector
* a long pmos trickle that the vdd-gated nmos overrides whenever vdd is up. With vdd down,
* vdd_absent rises to the rail and forces the pair to cas_off high.
xtrickle vdd_absent vss rail rail sg13_hv_pmos w=0.3u l=20u
xsense vdd_absent vdd vss vss sg13_hv_nmos w=2u l=0.45u
xforce cas_on vdd_absent vss vss sg13_hv_nmos w=2u l=0.45u

* power-up hold
* cas_off follows vddio from 0 V through this cmim, so the pull-down on vcas turns on
* gradually while vddio ramps. Without it the latch snapped near 0.8 V of vddio and
* pulled vcas down from 0.14 V within 30 ns, which put 1.5 uA into the pin through the
* cascode's gate-drain capacitance (tt, vddio first).
xhold vddio cas_off cap_cmim w=8u l=8u

xc_out cas_off vss cparasitic c=20f
.ends penrill_shift
