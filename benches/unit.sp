unit: A-SC beside S-SC mirrors, precision and output resistance
.include ../spice/penrill_asc.sp
.include ../spice/penrill_ssc.sp

* the reference current enters each diode from a bench source
iasc 0 inasc 64u
issc 0 inssc 64u
ilone 0 inlone 64u
vinasc inasc gasc 0
vinssc inssc gssc 0
vinlone inlone glone 0
xasc_in gasc gasc 0 penrill_asc
xssc_in gssc gssc 0 penrill_ssc
xasc_out dasc gasc 0 penrill_asc
xssc_out dssc gssc 0 penrill_ssc
vasc dasc 0 0.7
vssc dssc 0 0.7

* lone device of the A-SC's source size, the baseline of both self-cascodes
xlone_in glone glone 0 0 sg13_hv_nmos w=30u l=1.6u ng=2
xlone_out dlone glone 0 0 sg13_hv_nmos w=30u l=1.6u ng=2
vlone dlone 0 0.7

.control
dc iasc 1u 100.5u 0.5u issc 64u 64u 1u
let err_asc = 100*(-i(vasc)/i(vinasc) - 1)
meas dc mirror_asc_1ua_pct find err_asc at=1u
meas dc mirror_asc_10ua_pct find err_asc at=10u
meas dc mirror_asc_64ua_pct find err_asc at=64u
meas dc mirror_asc_100ua_pct find err_asc at=100u
dc issc 1u 100.5u 0.5u iasc 64u 64u 1u
let err_ssc = 100*(-i(vssc)/i(vinssc) - 1)
meas dc mirror_ssc_1ua_pct find err_ssc at=1u
meas dc mirror_ssc_10ua_pct find err_ssc at=10u
meas dc mirror_ssc_64ua_pct find err_ssc at=64u
meas dc mirror_ssc_100ua_pct find err_ssc at=100u
dc vasc 0 1.2 0.005 vssc 0.7 0.7 0.1
let gasc = -deriv(i(vasc))
meas dc gd_asc find gasc at=0.7
set gd_asc = "$&gd_asc"
dc vssc 0 1.2 0.005 vasc 0.7 0.7 0.1
let gssc = -deriv(i(vssc))
meas dc gd_ssc find gssc at=0.7
set gd_ssc = "$&gd_ssc"
dc vlone 0 1.2 0.005 vasc 0.7 0.7 0.1
let glone = -deriv(i(vlone))
meas dc gd_lone find glone at=0.7
let ro_asc_mohm = 1e-6/$gd_asc
let ro_ssc_mohm = 1e-6/$gd_ssc
let ro_lone_mohm = 1e-6/gd_lone
let ro_ratio = $gd_ssc/$gd_asc
let ro_ssc_over_lone = gd_lone/$gd_ssc
let ro_asc_over_lone = gd_lone/$gd_asc
print ro_asc_mohm ro_ssc_mohm ro_lone_mohm ro_ratio ro_ssc_over_lone ro_asc_over_lone
.endc
.end
