transition: analog core on the sequencer's timing at code 1, a range raise, a range lowering, a disable and a wake
.include ../spice/penrill_core.sp
.include reference.sp
.include vcsel.sp
.include transition_sources.sp
.param static_copy=0
.param static_low=0

.if (static_copy == 0)

* sink under test
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vlaser laser 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
xload laser cathode vcsel
vpinsense cathode pin 0

* sequencer outputs
* the sources of transition_sources.sp reach the core through 50 ohm and the sequencer's own
* output buffers and 30 fF routes
rbit0 bit0 bit0_in 50
rbit1 bit1 bit1_in 50
rbit2 bit2 bit2_in 50
rbit3 bit3 bit3_in 50
rbit4 bit4 bit4_in 50
rcas cas cas_in 50
rrange range range_in 50
rsettle settleset settle_in 50
ridle idleset idle_in 50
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

* ready is only read from the wave
rready ready 0 10k

.else

* settled code 1
* second cores at code 1 with the settle switch open, one range a run, solved by operating points
vdd_static vdd_static 0 {vdd}
vddio_static vddio_static 0 {vddio}
vlaser_static laser_static 0 {vddio}
xref_static vddio_static ref_static reference
xstatic vdd_static 0 vddio_static ref_static pin_static on_static off_static off_static off_static off_static
+ on_static range_static settle_static idle_static penrill_core
xload_static laser_static cathode_static vcsel
vsense_static cathode_static pin_static 0
von_static onsource 0 {vdd}
ron_static onsource on_static 50
roff_static 0 off_static 50
vrange_static rangeset 0 {static_low*vdd}
rrange_static rangeset range_static 50
rsettle_static 0 settle_static 50
ridle_static 0 idle_static 50
.endif

* 10 fA, which the closed settle switch's picoamperes in the filter strips need at code edges
.option itl4=30 abstol=1e-14
.option reltol=1e-3
* Sparse 1.3 spent three quarters of the run factoring the matrix, and KLU took the run at tt
* from 224 s to 58 s with every case within 0.002 % of it
.option klu

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) v(ready) v(low_range) v(idle) v(settle) v(on0) v(xdut.ga) v(xdut.vc) v(xdut.d0) v(xdut.d4)
* a 5 ns cap moved no case by more than 0.003 % at tt and a 100 ns cap moved the raise by 0.07 %,
* since ga is still moving when ready rises
tran 1n $&transition_stop 0 20n
let ipin = i(vpinsense)
wrdata transition_wave.txt ipin v(ready) v(low_range) v(idle) v(settle) v(on0)
wrdata transition_probe.txt v(xdut.ga) v(xdut.vc) v(xdut.d0) v(xdut.d4)

* the copies come after the transient, so they do not double its run time
* The static copies are solved with the sparse solver: with the clamped steering gates KLU
* failed both gmin and source stepping at ss_cold and fell back to a transient operating point.
alterparam static_copy = 1
reset
option sparse
op
let istatic = i(vsense_static)
wrdata transition_static_high.txt istatic
alterparam static_low = 1
reset
option sparse
op
let istatic = i(vsense_static)
wrdata transition_static_low.txt istatic
.endc
.end
