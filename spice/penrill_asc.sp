* asymmetric self-cascode finger
.subckt penrill_asc d g s
* threshold device, 48 um2 for matching, gm/Id near 7 at 64 uA
xlow x g s s sg13_hv_nmos w=30u l=1.6u ng=2
* short thin-oxide cascode, wide so its Vgs stays low and the knee sits near 0.37 V at ss_cold
xhigh d g x s sg13_lv_nmos w=20u l=0.13u ng=2
.ends penrill_asc
