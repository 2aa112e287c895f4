* analog core of the sink
.subckt penrill_core vdd vss vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle

xarray d0 d1 d2 d3 d4 dsw ga ref vss penrill_array
xrange ref dsw low_range vdd vss penrill_rangesw
xfilter ref ga settle vdd vss penrill_filter
xsteer d0 d1 d2 d3 d4 vc vdump on0 on1 on2 on3 on4 idle vdd vss penrill_steer
xcascode vc vdump pin ga cas_en cas_off vdd_absent low_range idle vdd vddio vss penrill_cascode
xshift cas_en cas_off vdd_absent vdd vddio vss penrill_shift

* wire loads
* vc runs from the array edge to the cascode
xc_vc vc vss cparasitic c=150f
* vdump runs beside it to the dump cascode
xc_vdump vdump vss cparasitic c=150f
xc_pin pin vss cparasitic c=100f
xc_ref ref vss cparasitic c=100f
* idle runs over every steering cell
xc_idle idle vss cparasitic c=50f
.ends penrill_core
