enable: whole circuit with its sequencer, high range up to code 31, off, range lowered, low range up to code 31
.include ../spice/penrill.sp
.include reference.sp
.include vcsel.sp
.param static_copy=0
.param static_low=0

* the sink under test in the transient, and the static copies alone in operating points after it
.if (static_copy == 0)

* sink under test
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vlaser laser 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin clk rst_n en high_range code0 code1 code2 code3 code4 ready penrill
xload laser cathode vcsel
vpinsense cathode pin 0

* 10 MHz clock, reset, enable and range through 50 ohm with 1 ns edges
* The range register resets to low, so the high range is applied after reset release, and
* the first ramp waits on its 8-cycle hold. en falls at 8.7 us, about 0.4 us after ready,
* high_range falls while the sink is off, and en rises again 0.3 us later, so the second
* ramp runs in the low range.
vclk clksource 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clksource clk 50
vrst rstsource 0 pwl(0 0 100n 0 101n {vdd})
rrst rstsource rst_n 50
ven ensource 0 pwl(0 0 0.3u 0 0.301u {vdd} 8.7u {vdd} 8.701u 0 9u 0 9.001u {vdd})
ren ensource en 50
vrange rangesource 0 pwl(0 {vdd} 8.8u {vdd} 8.801u 0)
rrange rangesource high_range 50
vcode codesource 0 {vdd}
rcode0 codesource code0 50
rcode1 codesource code1 50
rcode2 codesource code2 50
rcode3 codesource code3 50
rcode4 codesource code4 50

.else

* settled code 31
* A second core held at code 31 with the settle switch open is solved by an operating point,
* so its pin current is the value that the sink under test only reaches after the filter's
* tail of 100 to 160 us. Kept out of the transient, it does not double the run time.
vdd_static vdd_static 0 {vdd}
vddio_static vddio_static 0 {vddio}
vlaser_static laser_static 0 {vddio}
xref_static vddio_static ref_static reference
xstatic vdd_static 0 vddio_static ref_static pin_static on_static on_static on_static on_static on_static
+ on_static range_static settle_static idle_static penrill_core
xload_static laser_static cathode_static vcsel
vsense_static cathode_static pin_static 0
von_static onsource 0 {vdd}
ron_static onsource on_static 50
vrange_static rangeset 0 {static_low*vdd}
rrange_static rangeset range_static 50
rsettle_static 0 settle_static 50
ridle_static 0 idle_static 50
.endif

* Each clock edge cost about 55 time points at the project's reltol of 1e-4, set by the sequencer's
* input buffer, and the clock made three quarters of the run's points. 1e-3 here.
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) i(vdd) i(vddio) v(en) v(ready) v(xdut.low_range) v(xdut.settle)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.xcore.vc) v(xdut.xcore.ga)
tran 2n 17.4u 0 5n
let ipin = i(vpinsense)
let isupply = -i(vdd) - i(vddio)
wrdata enable_wave.txt ipin isupply v(en) v(ready) v(xdut.low_range) v(xdut.settle)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4)
wrdata enable_probe.txt v(xdut.xcore.vc) v(xdut.xcore.ga)

* the co-simulated sequencer cannot be loaded twice in one run, so the copies come last
alterparam static_copy = 1
reset
op
let istatic = i(vsense_static)
wrdata enable_static.txt istatic
alterparam static_low = 1
reset
op
let istatic = i(vsense_static)
wrdata enable_static_low.txt istatic
.endc
.end
