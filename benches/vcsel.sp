* vcsel bench load
.subckt vcsel anode cathode
* about 1.45 V at 8 mA and 27 C, rising in the cold
dlaser anode junction vcsel_junction
rseries junction pad 40
cpad pad 0 1p
vsense pad cathode 0
.model vcsel_junction d is=2.6e-12 n=2 eg=1.42 xti=3 rs=0 cjo=2p
.ends vcsel
