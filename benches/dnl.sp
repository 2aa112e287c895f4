dnl: pin current at every code, one dc sweep
.include ../spice/penrill_core.sp
.include reference.sp
.param high_range=1

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle penrill_core
vpin pin 0 2.0

* logic levels through 50 ohm
* one dc sweep of the code, so every point starts from its neighbour's solution
vcode code 0 0
bbit0 bit0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bbit1 bit1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bbit2 bit2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bbit3 bit3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bbit4 bit4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bcas cas 0 v = v(code) > 0.5 ? {vdd} : 0
ron0 bit0 on0 50
ron1 bit1 on1 50
ron2 bit2 on2 50
ron3 bit3 on3 50
ron4 bit4 on4 50
rcas cas cas_en 50
vrange range 0 {(1-high_range)*vdd}
rrange range low_range 50
rsettle 0 settle 50

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
let icode = -i(vpin)
wrdata dnl_codes.txt icode
.endc
.end
