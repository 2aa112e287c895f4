dnl: current of every bit group into vc at code 31, and full scale, with the pin at 2.0 V
.include ../spice/penrill_core.sp
.include reference.sp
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

* settle switch, closed at the first point and open at the last
* An operating point with the switch open leaves ga tied to ref only through the filter
* resistor, and on some mismatch samples ngspice then fell back to its transient operating
* point (design notes, 'Operating points of the fs bench that fell back'). With the switch
* closed the first point solves, and the sweep then opens it in steps.
vclose close 0 1
bsettle settleset 0 v = {vdd}*v(close)
rsettle settleset settle 50

.control
set wr_singlescale
set wr_vecnames

* output switch of every unit steering cell, bit n has 2^n
* ngspice reads $cell.xon as one variable name, and a nested $cells{$bit} not at all, so the
* loops are written out by bit with the index as {$cell}
save i(vpin) v(close) v(xdut.vc)
foreach cell 0
  save @n.xdut.xsteer.xu0_{$cell}.xon.nsg13_lv_nmos[ids]
end
foreach cell 0 1
  save @n.xdut.xsteer.xu1_{$cell}.xon.nsg13_lv_nmos[ids]
end
foreach cell 0 1 2 3
  save @n.xdut.xsteer.xu2_{$cell}.xon.nsg13_lv_nmos[ids]
end
foreach cell 0 1 2 3 4 5 6 7
  save @n.xdut.xsteer.xu3_{$cell}.xon.nsg13_lv_nmos[ids]
end
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @n.xdut.xsteer.xu4_{$cell}.xon.nsg13_lv_nmos[ids]
end

dc vclose 1 0 -0.125

let ipin = -i(vpin)
let vc = v(xdut.vc)
let group0 = 0*ipin
foreach cell 0
  let group0 = group0 + @n.xdut.xsteer.xu0_{$cell}.xon.nsg13_lv_nmos[ids]
end
let group1 = 0*ipin
foreach cell 0 1
  let group1 = group1 + @n.xdut.xsteer.xu1_{$cell}.xon.nsg13_lv_nmos[ids]
end
let group2 = 0*ipin
foreach cell 0 1 2 3
  let group2 = group2 + @n.xdut.xsteer.xu2_{$cell}.xon.nsg13_lv_nmos[ids]
end
let group3 = 0*ipin
foreach cell 0 1 2 3 4 5 6 7
  let group3 = group3 + @n.xdut.xsteer.xu3_{$cell}.xon.nsg13_lv_nmos[ids]
end
let group4 = 0*ipin
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let group4 = group4 + @n.xdut.xsteer.xu4_{$cell}.xon.nsg13_lv_nmos[ids]
end
wrdata dnl_groups.txt v(close) ipin vc group0 group1 group2 group3 group4
.endc
.end
