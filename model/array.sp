model: bit-group currents, gate poles and leakage offset of the array block
.param low_range=0 settle=1

vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
xref vddio ref reference
xrange ref dsw low_range vdd 0 penrill_rangesw
xfilter ref ga settle vdd 0 penrill_filter
xarray d0 d1 d2 d3 d4 dsw ga ref 0 penrill_array

* drains held near the unit drain voltage at full scale
vd0 d0 0 0.7
vd1 d1 0 0.7
vd2 d2 0 0.7
vd3 d3 0 0.7
vd4 d4 0 0.7

* logic levels through 50 ohm
vrange range 0 {low_range*vdd}
rrange range low_range 50
vsettle settleset 0 {settle*vdd}
rsettle settleset settle 50

* small-signal current into the diode for the gate poles
iprobe ref 0 dc 0 ac 1u

.control
set wr_singlescale
set wr_vecnames
foreach range 0 1
  foreach switch 1 0
    alterparam low_range = $range
    alterparam settle = $switch
    reset
    op
    let group0 = -i(vd0)
    let group1 = -i(vd1)
    let group2 = -i(vd2)
    let group3 = -i(vd3)
    let group4 = -i(vd4)
    echo "range $range settle $switch"
    print group0 group1 group2 group3 group4 v(ga) v(ref)
    wrdata groups_$range$switch group0 group1 group2 group3 group4
    if $range = 0
      ac dec 20 10 100meg
      let gate = mag(v(ga))
      wrdata gate_$switch gate
    end
  end
end
.endc
.end
