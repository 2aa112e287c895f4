* reference gate filter with its settle switch
.subckt penrill_filter gr ga settle vdd vss

* rppd, six 230 um strips in series
* 0.71 MOhm typical. The lv gates of the unit fingers leak a few tenths of a nA out of ga at
* ff_hot, which leaves about 0.2 mV across this resistance once the settle switch opens.
xr0 gr r1 vss rppd w=0.5u l=230u b=0
xr1 r1 r2 vss rppd w=0.5u l=230u b=0
xr2 r2 r3 vss rppd w=0.5u l=230u b=0
xr3 r3 r4 vss rppd w=0.5u l=230u b=0
xr4 r4 r5 vss rppd w=0.5u l=230u b=0
xr5 r5 ga vss rppd w=0.5u l=230u b=0

* cmim, twenty-two 70 um squares, 162 pF
* The resistor's noise at the pin falls as C times the square root of R, and this pair holds
* it under 1 nA/rtHz at 10 kHz. The closed-switch time constant grows with C, to about 0.55 us
* at ss_hot against the 1 us settle window.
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
xc13 ga vss cap_cmim w=70u l=70u
xc14 ga vss cap_cmim w=70u l=70u
xc15 ga vss cap_cmim w=70u l=70u
xc16 ga vss cap_cmim w=70u l=70u
xc17 ga vss cap_cmim w=70u l=70u
xc18 ga vss cap_cmim w=70u l=70u
xc19 ga vss cap_cmim w=70u l=70u
xc20 ga vss cap_cmim w=70u l=70u
xc21 ga vss cap_cmim w=70u l=70u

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
