dnl: pin current at every code, one operating point each
.include ../spice/penrill_core.sp
.include reference.sp
.param high_range=1

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle penrill_core
vpin pin 0 2.0

* logic levels through 50 ohm, set code by code below
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vcas cas 0 0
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
set wr_vecnames
op
let level = v(vdd)
let icode = vector(32)
let code = 0
while code < 32
  let rest = code
  let weight = 16
  let bit = 4
  while bit >= 0
    let high = floor(rest/weight)
    let rest = rest - high*weight
    let volts = high*level
    if bit = 4
      alter vbit4 dc = volts
    end
    if bit = 3
      alter vbit3 dc = volts
    end
    if bit = 2
      alter vbit2 dc = volts
    end
    if bit = 1
      alter vbit1 dc = volts
    end
    if bit = 0
      alter vbit0 dc = volts
    end
    let weight = weight/2
    let bit = bit - 1
  end
  let volts = (code > 0)*level
  alter vcas dc = volts
  op
  let current = -i(vpin)
  set current = "$&current"
  destroy
  setplot op1
  let icode[code] = $current
  let code = code + 1
end

* a plot of its own, so that the code is the table's scale
set wr_singlescale
setplot new
let codes = vector(32)
let icode = op1.icode
setscale codes
wrdata dnl_codes.txt icode
.endc
.end
