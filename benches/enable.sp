enable: whole circuit with its sequencer, from enable to code 31 into the laser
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

* 10 MHz clock, reset and enable through 50 ohm with 1 ns edges
vclk clksource 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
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
save i(vpinsense) i(vdd) i(vddio) v(en) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(ready)
tran 2n 12u 0 5n
let ipin = i(vpinsense)
let isupply = -i(vdd) - i(vddio)
wrdata enable_wave.txt ipin isupply v(en) v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4)
.endc
.end
