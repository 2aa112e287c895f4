enable_low: whole circuit, range lowered early in the ramp toward code 31
.include ../spice/penrill.sp
.include reference.sp
.include vcsel.sp
.param static_copy=0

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
vclk clksource 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clksource clk 50
vrst rstsource 0 pwl(0 0 200n 0 201n {vdd})
rrst rstsource rst_n 50
ven ensource 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensource en 50

* high range at enable, lowered near code 3 while en is held
vrange rangesource 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rrange rangesource high_range 50
vcode codesource 0 {vdd}
rcode0 codesource code0 50
rcode1 codesource code1 50
rcode2 codesource code2 50
rcode3 codesource code3 50
rcode4 codesource code4 50

.else

* settled code 31 in the low range
vdd_static vdd_static 0 {vdd}
vddio_static vddio_static 0 {vddio}
vlaser_static laser_static 0 {vddio}
xref_static vddio_static ref_static reference
xstatic vdd_static 0 vddio_static ref_static pin_static on_static on_static on_static on_static on_static
+ on_static on_static settle_static idle_static penrill_core
xload_static laser_static cathode_static vcsel
vsense_static cathode_static pin_static 0
von_static onsource 0 {vdd}
ron_static onsource on_static 50
rsettle_static 0 settle_static 50
ridle_static 0 idle_static 50
.endif

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) v(en) v(xdut.low_range) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4)
+ v(xdut.xcore.vc) v(xdut.xcore.ga)
tran 2n 12.5u 0 5n
let ipin = i(vpinsense)
wrdata enable_low_wave.txt ipin v(en) v(xdut.low_range) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4)
wrdata enable_low_probe.txt v(xdut.xcore.vc) v(xdut.xcore.ga)

alterparam static_copy = 1
reset
op
let istatic = i(vsense_static)
wrdata enable_low_static.txt istatic
.endc
.end
