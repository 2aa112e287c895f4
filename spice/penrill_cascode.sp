* output cascode with its replica bias
.subckt penrill_cascode vc pin ga cas_off vddio vss

* output device, 124 fingers of 8 um, about 0.12 V overdrive at 7.94 mA
xcas pin vcas vc vss sg13_hv_nmos w=992u l=0.45u ng=124

* replica current
* a lone thick-oxide copy of the finger's threshold device, so its drain may sit near vddio.
* It runs a few percent above one finger's current, which moves vcas by millivolts only.
xfinger mirror ga vss vss sg13_hv_nmos w=30u l=1.6u ng=2
xmirror_in mirror mirror vddio vddio sg13_hv_pmos w=20u l=1u ng=2
xmirror_out vcas mirror vddio vddio sg13_hv_pmos w=20u l=1u ng=2

* replica stack
* one output finger at the output's current density, on a diode that stands for vc. The hv
* diode is highest at ss_cold, where the steering switches need the most room, and lowest at
* ff_hot, where the pin leaves the least.
xreplica vcas vcas vcrep vss sg13_hv_nmos w=8u l=0.45u
xlevel vcrep vcrep vss vss sg13_hv_nmos w=30u l=0.45u ng=2

* pull-down
* sinks the replica current with vcas near 10 mV while the sink is off or vdd is absent
xoff vcas cas_off vss vss sg13_hv_nmos w=4u l=0.45u

* wire loads
xc_vcas vcas vss cparasitic c=60f
xc_mirror mirror vss cparasitic c=20f
.ends penrill_cascode
