fs: full-scale current, compliance and unit-drain margin at code 31
.include ../spice/penrill_core.sp
.include reference.sp
.param high_range=1

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
xref vddio refsrc reference
vsref refsrc ref 0
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
* enabled
ridle 0 idle 50
vpin pin 0 2.0

* logic levels through 50 ohm
von on vss_bench {vdd}
ron0 on on0 50
ron1 on on1 50
ron2 on on2 50
ron3 on on3 50
ron4 on on4 50
rcas on cas_en 50
vrange range 0 {(1-high_range)*vdd}
rrange range low_range 50
vsettle settleset 0 0
rsettle settleset settle 50
vbench vss_bench 0 0

* probe finger for the knee, its gate set to the array gate after the operating point
vprobegate probegate 0 0.9
vprobe probe 0 1.2
xprobe probe probegate 0 penrill_asc

.control
set wr_singlescale
set wr_vecnames
op
let iref_ua = 1e6*i(vsref)
let vga = v(xdut.ga)
let vc = v(xdut.vc)
print iref_ua vga vc
wrdata fs_point.txt v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
alter vprobegate dc = vga
* each point solves the whole circuit again, so the steps are as coarse as the figures allow:
* 10 mV moves the interpolated knee by under 1 mV, and the pin current is monotonic in the
* pin voltage, so 0.1 V steps keep its end points and the 2.0 V point
dc vprobe 0 1.2 0.01
let iprobe = -i(vprobe)
wrdata fs_knee.txt v(probe) iprobe
dc vpin 1.1 3.0 0.1
let ipin = -i(vpin)
wrdata fs_sweep.txt v(pin) ipin
.endc
.end
