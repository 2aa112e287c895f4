array_ratio: high-range mirror ratio of the array alone
.include reference.sp

vddio vddio 0 {vddio}
xref vddio refout reference
vsense refout gr 0

* unit drains near where the steering switches hold them at full scale (0.545 V at tt in fs)
vunits units 0 {0.45*vdd}

* high range: switched diode fingers off with their drains on vss, ga tied to gr at the ports
xdut units units units units units 0 gr gr 0 penrill_array

* one finger pair typed from spice/penrill_asc.sp, which carries the drain-voltage term alone
xref_pair vddio pairout reference
vpair_sense pairout pairgate 0
xpair_diode_low pairx pairgate 0 0 sg13_hv_nmos w=30u l=1.6u ng=2
xpair_diode_high pairgate pairgate pairx 0 sg13_lv_nmos w=20u l=0.13u ng=2
vpair units pairdrain 0
xpair_unit_low pairy pairgate 0 0 sg13_hv_nmos w=30u l=1.6u ng=2
xpair_unit_high pairdrain pairgate pairy 0 sg13_lv_nmos w=20u l=0.13u ng=2

* 1% more reference for the diode's gm/Id
istep vddio gr 0

.control
dc istep 0 0.64u 0.64u
let idiode = i(vsense)[0]
let iunits = -i(vunits)[0] - i(vpair)[0]
let ratio_error_pct = 100*(iunits/(124*idiode) - 1)
let pair_ratio = i(vpair)[0]/i(vpair_sense)[0]
let layout_error_pct = 100*(iunits/(124*idiode*pair_ratio) - 1)
let gm_id = (0.64u/idiode)/(v(gr)[1] - v(gr)[0])
print ratio_error_pct layout_error_pct gm_id
.endc
.end
