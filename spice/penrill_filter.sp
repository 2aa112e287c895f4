* reference gate filter with its settle switch
.subckt penrill_filter gr ga settle vdd vss

* rppd, four 230 um strips in series
* 0.47 MOhm typical. The lv gates of the unit fingers leak about 0.6 nA out of ga at ff_hot,
* which leaves 0.24 mV across this resistance once the settle switch opens.
xr0 gr r1 vss rppd w=0.5u l=230u b=0
xr1 r1 r2 vss rppd w=0.5u l=230u b=0
xr2 r2 r3 vss rppd w=0.5u l=230u b=0
xr3 r3 ga vss rppd w=0.5u l=230u b=0

* cmim, thirteen 70 um squares, 96 pF
* C times the square root of R stays near that of the 1.18 MOhm and 59 pF filter, which
* holds the resistor's noise at the pin at 1 MHz
xc0 ga vss cap_cmim w=70u l=70u
xc1 ga vss cap_cmim w=70u l=70u
xc2 ga vss cap_cmim w=70u l=70u
xc3 ga vss cap_cmim w=70u l=70u
xc4 ga vss cap_cmim w=70u l=70u
xc5 ga vss cap_cmim w=70u l=70u
xc6 ga vss cap_cmim w=70u l=70u
xc7 ga vss cap_cmim w=70u l=70u
xc8 ga vss cap_cmim w=70u l=70u
xc9 ga vss cap_cmim w=70u l=70u
xc10 ga vss cap_cmim w=70u l=70u
xc11 ga vss cap_cmim w=70u l=70u
xc12 ga vss cap_cmim w=70u l=70u

* settle switch
* a pmos passes the 0.9 V gate level where an nmos from vdd would not. About 250 ohm,
* small beside the diode's 2 kOhm. Its n-well sits on gr, so no junction of it is forward
* biased with vdd at 0 V and none leaks into ga from a supply.
xinv settle_n settle vdd vss sg13g2_inv_1
xsettle ga settle_n gr gr sg13_lv_pmos w=20u l=0.13u ng=2

* wire loads
xc_gate settle_n vss cparasitic c=10f
xc_ring ga vss cparasitic c=150f
.ends penrill_filter
