shift_timing: cascode enable through the level shifter, vcas release and pull-down at code 31
.include ../spice/penrill_core.sp
.include reference.sp
.include vcsel.sp
.param io=3.6

vdd vdd 0 {vdd}
vddio vddio 0 {io}
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
* enabled
ridle 0 idle 50
xload vddio cathode vcsel
vpinsense cathode pin 0

* code 31 in the high range held, cas_en up at 0.2 us and down at 0.6 us, through 50 ohm
vbits level 0 {vdd}
ron0 level on0 50
ron1 level on1 50
ron2 level on2 50
ron3 level on3 50
ron4 level on4 50
vlow lowsource 0 0
rlow lowsource low_range 50
vsettle settlesource 0 0
rsettle settlesource settle 50
vcas ensource 0 pwl(0 0 200n 0 201n {vdd} 600n {vdd} 601n 0)
rcas ensource cas_en 50

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) v(cas_en) v(xdut.xcascode.vcas) v(xdut.cas_off) v(xdut.xshift.rail)
tran 0.2n 800n 0 0.5n
let ipin = i(vpinsense)
meas tran vcas_on find v(xdut.xcascode.vcas) at=590n
meas tran ipin_on find ipin at=590n
let vcas_edge = 0.9*vcas_on
let ipin_edge = 0.99*ipin_on
let ipin_off = 0.01*ipin_on
meas tran release_s when v(xdut.xcascode.vcas)=vcas_edge rise=1 td=200n
meas tran on_s when ipin=ipin_edge rise=1 td=200n
meas tran vcas_low_s when v(xdut.xcascode.vcas)=0.2 fall=1 td=600n
meas tran stop_s when ipin=ipin_off fall=1 td=600n
meas tran rail_min find v(xdut.xshift.rail) at=0
meas tran rail_dip min v(xdut.xshift.rail) from=150n to=800n
let release_ns = 1e9*(release_s - 200.5n)
let on_ns = 1e9*(on_s - 200.5n)
let vcas_low_ns = 1e9*(vcas_low_s - 600.5n)
let stop_ns = 1e9*(stop_s - 600.5n)
let ipin_on_ma = 1e3*ipin_on
print release_ns on_ns vcas_low_ns stop_ns ipin_on_ma vcas_on rail_dip
wrdata shift_timing_wave.txt ipin v(cas_en) v(xdut.xcascode.vcas) v(xdut.cas_off) v(xdut.xshift.rail)
.endc
.end
