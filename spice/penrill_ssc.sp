* symmetric self-cascode finger, unit bench only
.subckt penrill_ssc d g s
* same oxide and width as the A-SC threshold device, total length 1.73 um as the A-SC
xlow x g s s sg13_hv_nmos w=30u l=1.28u ng=2
* shortest thick-oxide length
xhigh d g x s sg13_hv_nmos w=30u l=0.45u ng=2
.ends penrill_ssc
