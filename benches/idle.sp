idle: analog core disabled from code 31 as en falling does, with the sequencer's clock input buffer running
.include ../spice/penrill_core.sp
.include reference.sp
.include vcsel.sp
.param high_range=1

* supplies
* the reference has a supply of its own, so vdd and vddio carry only the sink's current
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vreference reference_supply 0 {vddio}
vlaser laser 0 {vddio}
xref reference_supply ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
xload laser cathode vcsel
vpinsense cathode pin 0

* disable
* en falling clears every bit and cas_en and sets settle and idle at once, with the range
* register as it was, so one source edge drives all of them through the sequencer's buffers
vrun run 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vstop stop 0 pwl(0 0 0.5u 0 0.501u {vdd})
rbit0 run bit0_in 50
rbit1 run bit1_in 50
rbit2 run bit2_in 50
rbit3 run bit3_in 50
rbit4 run bit4_in 50
rcas run cas_in 50
rsettle stop settle_in 50
ridle stop idle_in 50
vrange range 0 {(1-high_range)*vdd}
rrange range range_in 50
xout_on0 on0 bit0_in vdd 0 sg13g2_buf_1
xout_on1 on1 bit1_in vdd 0 sg13g2_buf_1
xout_on2 on2 bit2_in vdd 0 sg13g2_buf_1
xout_on3 on3 bit3_in vdd 0 sg13g2_buf_2
xout_on4 on4 bit4_in vdd 0 sg13g2_buf_4
xout_cas_en cas_en cas_in vdd 0 sg13g2_buf_1
xout_low_range low_range range_in vdd 0 sg13g2_buf_1
xout_settle settle settle_in vdd 0 sg13g2_buf_1
xout_idle idle idle_in vdd 0 sg13g2_buf_4
xwire_on0 on0 0 cparasitic c=30f
xwire_on1 on1 0 cparasitic c=30f
xwire_on2 on2 0 cparasitic c=30f
xwire_on3 on3 0 cparasitic c=30f
xwire_on4 on4 0 cparasitic c=30f
xwire_cas_en cas_en 0 cparasitic c=30f
xwire_low_range low_range 0 cparasitic c=30f
xwire_settle settle 0 cparasitic c=30f
xwire_idle idle 0 cparasitic c=30f

* clock input buffer
* 10 MHz through 50 ohm into the sequencer's own input buffer, started late: its edges set
* the time step, and its mean current does not depend on the time since the disable
vclk clocksource 0 pulse(0 {vdd} 21.8u 1n 1n 49n 100n)
rclk clocksource clk 50
xin_clk clk_buf clk vdd 0 sg13g2_buf_1

.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) i(vdd) i(vddio) v(run) v(clk) v(xdut.ga) v(xdut.vc) v(xdut.vdump) v(xdut.d0) v(xdut.d4)
+ v(xdut.xcascode.mirror) v(xdut.xcascode.vcas) v(xdut.xcascode.vcasd)
* 1 us lifts ngspice's default cap of one print step, since most of the run is quiet
tran 1n 24u 0 1u
let ipin = i(vpinsense)
let ivdd = -i(vdd)
let ivddio = -i(vddio)
wrdata idle_wave.txt ipin ivdd ivddio v(run) v(clk)
wrdata idle_probe.txt v(xdut.ga) v(xdut.vc) v(xdut.vdump) v(xdut.d0) v(xdut.d4)
+ v(xdut.xcascode.mirror) v(xdut.xcascode.vcas) v(xdut.xcascode.vcasd)
.endc
.end
