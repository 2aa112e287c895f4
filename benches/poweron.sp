poweron: pin current and cascode gate while the supplies and the reference come up, sink disabled
.include ../spice/penrill_core.sp
.include vcsel.sp
* sequence 0 brings up vdd, then vddio with the reference
* sequence 1 brings up vddio with the reference, then vdd
* sequence 2 brings up vdd, then vddio, and the reference 40 us after vddio
.param sequence=0
.param ramp=20u
.param vdd_start={sequence == 1 ? 40u : 0}
.param vddio_start={sequence == 1 ? 0 : 40u}
.param ref_start={sequence == 2 ? 100u : vddio_start}

* supplies ramp through 1 ohm
vdd_source vdd_ramp 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd})
rdd vdd_ramp vdd 1
vddio_source vddio_ramp 0 pwl(0 0 {vddio_start} 0 {vddio_start+ramp} {vddio})
rddio vddio_ramp vddio 1

* reference as a cascoded bias block on vddio gives it, switched on with its ramp
iref vddio ref pwl(0 0 {ref_start} 0 {ref_start+ramp} 64u)
rref vddio ref 100meg
cref vddio ref 1p

xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
xload vddio cathode vcsel
vpinsense cathode pin 0

* a sequencer held in reset: code and cas_en low, low_range, settle and idle high
* with vdd, each through 50 ohm
rlow0 on0 0 50
rlow1 on1 0 50
rlow2 on2 0 50
rlow3 on3 0 50
rlow4 on4 0 50
rlowcas cas_en 0 50
rhighrange vdd low_range 50
rhighsettle vdd settle 50
rhighidle vdd idle 50

.control
set wr_singlescale
set wr_vecnames
save i(vpinsense) v(xdut.xcascode.vcas) v(vdd) v(vddio) v(ref)
tran 20n 160u 0 200n
let pin_peak_ua = 1e6*vecmax(abs(i(vpinsense)))
let vcas_peak_v = vecmax(v(xdut.xcascode.vcas))
print pin_peak_ua vcas_peak_v
let ipin = i(vpinsense)
wrdata poweron_wave.txt ipin v(xdut.xcascode.vcas) v(vdd) v(vddio) v(ref)
.endc
.end
