glitch: analog core on the sequencer's ramp timing, codes 0 to 31 and back to 0
.include ../spice/penrill_core.sp
.include reference.sp
.include vcsel.sp
.include ramp_sources.sp
.param high_range=1

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vlaser laser 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
* enabled
ridle 0 idle 50
xload laser cathode vcsel
vpinsense cathode pin 0

* sequencer outputs
* the bench sources of ramp_sources.sp reach the core through 50 ohm and the sequencer's own
* output buffers and 30 fF routes, so every bit line sees the driver and load of the whole circuit
rbit0 bit0 bit0_in 50
rbit1 bit1 bit1_in 50
rbit2 bit2 bit2_in 50
rbit3 bit3 bit3_in 50
rbit4 bit4 bit4_in 50
rcas cas cas_in 50
xout_on0 on0 bit0_in vdd 0 sg13g2_buf_1
xout_on1 on1 bit1_in vdd 0 sg13g2_buf_1
xout_on2 on2 bit2_in vdd 0 sg13g2_buf_1
xout_on3 on3 bit3_in vdd 0 sg13g2_buf_2
xout_on4 on4 bit4_in vdd 0 sg13g2_buf_4
xout_cas_en cas_en cas_in vdd 0 sg13g2_buf_1
xwire_on0 on0 0 cparasitic c=30f
xwire_on1 on1 0 cparasitic c=30f
xwire_on2 on2 0 cparasitic c=30f
xwire_on3 on3 0 cparasitic c=30f
xwire_on4 on4 0 cparasitic c=30f
xwire_cas_en cas_en 0 cparasitic c=30f

* range fixed, settle switch closed through the ramp as the sequencer holds it
vrange range 0 {(1-high_range)*vdd}
rrange range low_range 50
vsettle settleset 0 {vdd}
rsettle settleset settle 50

* 10 fA, which the closed settle switch's picoamperes in the filter strips need at code edges
.option itl4=30 abstol=1e-14
* 1e-3 in place of the project's 1e-4 halved the CPU time at ff_hot in the low range and moved
* the glitch by 0.013 LSB, and the worst step by 0.05 LSB (design notes, 'One CI pass within 150 CPU-minutes')
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) v(on0) v(on1) v(on2) v(on3) v(on4) v(cas_en)
* a 20 ns cap gave the figures of a 5 ns cap at tt with 12 % less CPU, since the steering
* handovers set the step
tran 1n 13u 0 20n
let ipin = i(vpinsense)
wrdata glitch_wave.txt ipin v(on0) v(on1) v(on2) v(on3) v(on4) v(cas_en)
.endc
.end
