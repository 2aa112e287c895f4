stress: lv and hv device voltages, vdd and pin leakage with vddio at 3.6 V
.include ../spice/penrill_core.sp
.include reference.sp
.param supply=1 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 cascode=0 low=0 settled=1 disabled=1

* vdd present at the corner's level, or held at 0 V
vdd vdd 0 {supply*vdd}
vddio vddio 0 3.6
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
vpin pin 0 3.6

* logic levels through 50 ohm
vbit0 level0 0 {bit0*supply*vdd}
vbit1 level1 0 {bit1*supply*vdd}
vbit2 level2 0 {bit2*supply*vdd}
vbit3 level3 0 {bit3*supply*vdd}
vbit4 level4 0 {bit4*supply*vdd}
vcascode levelcas 0 {cascode*supply*vdd}
vlow levellow 0 {low*supply*vdd}
vsettle levelsettle 0 {settled*supply*vdd}
vidle levelidle 0 {disabled*supply*vdd}
ron0 level0 on0 50
ron1 level1 on1 50
ron2 level2 on2 50
ron3 level3 on3 50
ron4 level4 on4 50
rcas levelcas cas_en 50
rlow levellow low_range 50
rsettle levelsettle settle 50
ridle levelidle idle 50

.control
set filetype=ascii
listing e > stress_listing.txt

* disabled, code 0
dc vpin 1.1 3.6 0.1
write stress_code0.raw all

* enabled at code 0, every unit on the dump
alterparam disabled=0
reset
dc vpin 1.1 3.6 0.1
write stress_code0_enabled.raw all

* code 1, both ranges
alterparam bit0=1
alterparam cascode=1
alterparam settled=0
reset
dc vpin 1.1 3.6 0.1
write stress_code1_high.raw all
alterparam low=1
reset
dc vpin 1.1 3.6 0.1
write stress_code1_low.raw all

* code 31, both ranges
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
reset
dc vpin 1.1 3.6 0.1
write stress_code31_low.raw all
alterparam low=0
reset
dc vpin 1.1 3.6 0.1
write stress_code31_high.raw all

* vdd held at 0 V, so every logic input is low as well
alterparam supply=0
reset
dc vpin 1.1 3.6 0.1
write stress_unpowered.raw all
.endc
.end
