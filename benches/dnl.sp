dnl: pin current at every code, one transient through codes 0 to 31
.include ../spice/penrill_core.sp
.include reference.sp
.param high_range=1
* 0.2 us a code: the pin current moves less than 0.001 LSB over the last half of each code
.param tcode=0.2u
.param tedge=1n

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle penrill_core
vpin pin 0 2.0

* a binary count through 50 ohm with 1 ns edges: bit k toggles every 2^k codes
* a dc sweep of the code needs dynamic gmin stepping at every point, since the steering's
* gate chains flip by a whole supply between points, while a transient walks through them
vbit0 bit0 0 pulse(0 {vdd} {tcode-tedge/2} {tedge} {tedge} {tcode-tedge} {2*tcode})
vbit1 bit1 0 pulse(0 {vdd} {2*tcode-tedge/2} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vbit2 bit2 0 pulse(0 {vdd} {4*tcode-tedge/2} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vbit3 bit3 0 pulse(0 {vdd} {8*tcode-tedge/2} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vbit4 bit4 0 pulse(0 {vdd} {16*tcode-tedge/2} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
ron0 bit0 on0 50
ron1 bit1 on1 50
ron2 bit2 on2 50
ron3 bit3 on3 50
ron4 bit4 on4 50
* the cascode comes on with the first code, as the sequencer raises cas_en
vcas cas 0 pwl(0 0 {tcode-tedge/2} 0 {tcode+tedge/2} {vdd})
rcas cas cas_en 50
vrange range 0 {(1-high_range)*vdd}
rrange range low_range 50
* settle held closed, as through a ramp, so ga recovers from each step in about 0.15 us.
* The leakage current on ga then flows through the closed switch and not the filter resistor,
* so these currents sit a little above the ones with the switch open, by the same share at
* every code; a ratio such as DNL does not see it.
vsettle settleset 0 {vdd}
rsettle settleset settle 50

* default truncation control with a 10 ns step cap. The relaxed trtol=30 and chgtol=1e-12 of
* the first deck let the step stay at the cap across the cascode's turn-on at the first code,
* where vc and the unit drains swing by half a volt in 20 ns, and some mismatch samples then
* stopped with 'timestep too small'.
* abstol 10 fA: the closed settle switch leaves picoamperes in the filter's rppd strips, which
* change sign at code edges, and with the default 1 pA some edges at the crossings never
* converged. Plain resistors in their place, or this tolerance, ran the same edges through.
* With the first unit steering cells, whose falling gates dropped within a few ns of the rising
* gates passing 0.7 V, 7 of 30 mismatch samples at tt still stopped 3 to 4 ns after a code edge.
* The cells now hand over more slowly, and all 60 ran (design notes, 'DNL samples that stop').
.option itl4=30 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save i(vpin) v(on0) v(on1) v(on2) v(on3) v(on4)
tran 1n 6.4u 0 10n
let ipin = -i(vpin)
wrdata dnl_wave.txt ipin v(on0) v(on1) v(on2) v(on3) v(on4)
.endc
.end
