noise: output current noise at high-range full scale
.include ../spice/penrill_core.sp
.include reference.sp

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
* enabled
ridle 0 idle 50

* pin held at 2.0 V, its current read out as a voltage
vpin pinsource 0 2.0 ac 1
vsense pinsource pin 0
hsense sensed 0 vsense 1

* logic levels through 50 ohm
von on 0 {vdd}
ron0 on on0 50
ron1 on on1 50
ron2 on on2 50
ron3 on on3 50
ron4 on on4 50
rcas on cas_en 50
rrange 0 low_range 50
rsettle 0 settle 50

.control
op
print v(xdut.ga) v(xdut.vc) i(vsense)
* two points a sweep, so that the spectrum is a vector; the first point is the figure
noise v(sensed) vpin lin 2 1meg 2meg
setplot noise1
let in_1mhz_pa = 1e12*onoise_spectrum[0]
print in_1mhz_pa
noise v(sensed) vpin lin 2 10k 20k 1
setplot noise3
let in_10khz_pa = 1e12*onoise_spectrum[0]
print in_10khz_pa
* spectrum for the datasheet, after the figures so that they stay as they were
noise v(sensed) vpin dec 10 100 100meg
setplot noise5
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
