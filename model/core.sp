model: full-scale current and output resistance of the sink at code 31
.param high_range=1

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
xref vddio ref reference
xdut vdd 0 vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
* enabled
ridle 0 idle 50
vpin pin 0 2.0

* logic levels through 50 ohm
von on 0 {vdd}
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

.control
set wr_singlescale
set wr_vecnames
foreach range 1 0
  alterparam high_range = $range
  reset
  * 1.0 V only starts the sweep: an operating point that needed source stepping has been seen
  * 0.2 % off the solution that the next point continues to
  dc vpin 1.0 3.0 0.1
  let ipin = -i(vpin)
  print ipin
  wrdata pin_$range ipin
end
.endc
.end
