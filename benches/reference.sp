* bench reference: 64 uA from the 3.3 V domain as a cascoded bias block gives it
.subckt reference supply out
iref supply out 64u
rout supply out 100meg
cout supply out 1p

* shot noise of 64 uA, 2qI, copied from the short-circuit noise of a resistor held at 27 C
* 4kT/R equals 2qI at 808 ohm and 27 C, and no current flows in it
* ngspice reads this resistor's temp as an offset from 27 C, so 0 holds its noise at 27 C at every corner
rshot loop 0 808 temp=0
vshot loop 0 0
fshot supply out vshot 1
.ends reference
