tail: code-31 pin current after the settle switch opens, clock stopped, over several filter time constants
.include ../spice/penrill.sp
.include reference.sp
.include vcsel.sp
.param high_range=1

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vlaser laser 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin clk rst_n en high_range code0 code1 code2 code3 code4 ready penrill
xload laser cathode vcsel
vpinsense cathode pin 0

* 10 MHz clock for 12 us, then held low: ready rises near 8.5 us at every corner
vclk clksource 0 pulse(0 {vdd} 20n 1n 1n 49n 100n 120)
rclk clksource clk 50
vrst rstsource 0 pwl(0 0 200n 0 201n {vdd})
rrst rstsource rst_n 50
ven ensource 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensource en 50
vrange rangesource 0 {high_range*vdd}
rrange rangesource high_range 50
vcode codesource 0 {vdd}
rcode0 codesource code0 50
rcode1 codesource code1 50
rcode2 codesource code2 50
rcode3 codesource code3 50
rcode4 codesource code4 50

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) v(clk) v(ready) v(xdut.xcore.ga)
tran 2n 1m 0 100n
let ipin = i(vpinsense)
wrdata tail_wave.txt ipin v(clk) v(ready) v(xdut.xcore.ga)
.endc
.end
