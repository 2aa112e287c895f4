enable: whole circuit with its sequencer, up to code 31, down to code 7 and off
.include ../spice/penrill.sp
.include reference.sp
.include vcsel.sp
.param static_copy=0
.param high_range=1

* the sink under test in the transient, and the static copy alone in an operating point after it
.if (static_copy == 0)

* sink under test
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vlaser laser 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin clk rst_n en high_range code0 code1 code2 code3 code4 ready penrill
xload laser cathode vcsel
vpinsense cathode pin 0

* 10 MHz clock, reset and enable through 50 ohm with 1 ns edges
* en falls after the ramp down has reached code 7
vclk clksource 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clksource clk 50
vrst rstsource 0 pwl(0 0 200n 0 201n {vdd})
rrst rstsource rst_n 50
ven ensource 0 pwl(0 0 1u 0 1.001u {vdd} 14.2u {vdd} 14.201u 0)
ren ensource en 50
vrange rangesource 0 {high_range*vdd}
rrange rangesource high_range 50

* target 31, then 7 from 8.9 us, 0.3 us after the settle switch opens, so the ramp down
* crosses 24/23, 16/15 and 8/7
vcode codesource 0 {vdd}
vcode_high codehigh 0 pwl(0 {vdd} 8.9u {vdd} 8.901u 0)
rcode0 codesource code0 50
rcode1 codesource code1 50
rcode2 codesource code2 50
rcode3 codehigh code3 50
rcode4 codehigh code4 50

.else

* settled code 31
* A second core held at code 31 with the settle switch open is solved by an operating point,
* so its pin current is the value that the sink under test only reaches after the filter's
* tail of 100 to 160 us. Kept out of the transient, it no longer doubles the run time.
vdd_static vdd_static 0 {vdd}
vddio_static vddio_static 0 {vddio}
vlaser_static laser_static 0 {vddio}
xref_static vddio_static ref_static reference
xstatic vdd_static 0 vddio_static ref_static pin_static on_static on_static on_static on_static on_static
+ on_static range_static settle_static penrill_core
xload_static laser_static cathode_static vcsel
vsense_static cathode_static pin_static 0
von_static onsource 0 {vdd}
ron_static onsource on_static 50
vrange_static rangeset 0 {(1-high_range)*vdd}
rrange_static rangeset range_static 50
rsettle_static 0 settle_static 50
.endif

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) i(vdd) i(vddio) v(en) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4)
+ v(xdut.xcore.vc) v(xdut.xcore.ga) v(xdut.xcore.xsteer.xu4_0.gate_on) v(xdut.xcore.xsteer.xu4_0.gate_off)
+ v(xdut.xcore.xsteer.xu3_0.gate_on) v(xdut.xcore.xsteer.xu3_0.gate_off) v(xdut.xcore.d4) v(xdut.xcore.d3)
tran 2n 14.5u 0 5n
let ipin = i(vpinsense)
let isupply = -i(vdd) - i(vddio)
wrdata enable_wave.txt ipin isupply v(en) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4)
wrdata enable_probe.txt v(xdut.xcore.vc) v(xdut.xcore.ga) v(xdut.xcore.xsteer.xu4_0.gate_on) v(xdut.xcore.xsteer.xu4_0.gate_off)
+ v(xdut.xcore.xsteer.xu3_0.gate_on) v(xdut.xcore.xsteer.xu3_0.gate_off) v(xdut.xcore.d4) v(xdut.xcore.d3)

* the co-simulated sequencer cannot be loaded twice in one run, so the copy comes last
alterparam static_copy = 1
reset
op
let istatic = i(vsense_static)
wrdata enable_static.txt istatic
.endc
.end
