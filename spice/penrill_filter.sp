* reference gate filter with its settle switch
.subckt penrill_filter gr ga settle vdd vss

* rppd, ten 230 um strips in series
* 1.18 MOhm typical, so the thermal noise reaching the pin at 1 MHz stays near 20 pA/rtHz
* with the bcs resistor and capacitor at 85 C
xr0 gr r1 vss rppd w=0.5u l=230u b=0
xr1 r1 r2 vss rppd w=0.5u l=230u b=0
xr2 r2 r3 vss rppd w=0.5u l=230u b=0
xr3 r3 r4 vss rppd w=0.5u l=230u b=0
xr4 r4 r5 vss rppd w=0.5u l=230u b=0
xr5 r5 r6 vss rppd w=0.5u l=230u b=0
xr6 r6 r7 vss rppd w=0.5u l=230u b=0
xr7 r7 r8 vss rppd w=0.5u l=230u b=0
xr8 r8 r9 vss rppd w=0.5u l=230u b=0
xr9 r9 ga vss rppd w=0.5u l=230u b=0

* cmim, eight 70 um squares, 59 pF
* with the array's own gate capacitance the pole sits near 1.5 kHz
xc0 ga vss cap_cmim w=70u l=70u
xc1 ga vss cap_cmim w=70u l=70u
xc2 ga vss cap_cmim w=70u l=70u
xc3 ga vss cap_cmim w=70u l=70u
xc4 ga vss cap_cmim w=70u l=70u
xc5 ga vss cap_cmim w=70u l=70u
xc6 ga vss cap_cmim w=70u l=70u
xc7 ga vss cap_cmim w=70u l=70u

* settle switch
* a pmos passes the 0.9 V gate level where an nmos from vdd would not. About 250 ohm,
* small beside the diode's 2 kOhm, so the closed time constant stays near 0.15 us.
xinv settle_n settle vdd vss sg13g2_inv_1
xsettle ga settle_n gr vdd sg13_lv_pmos w=20u l=0.13u ng=2

* wire loads
xc_gate settle_n vss cparasitic c=10f
xc_ring ga vss cparasitic c=100f
.ends penrill_filter
