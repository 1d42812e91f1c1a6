* port order differs from the layout's on purpose
.subckt coil vss LA
+ LB LC
XL1 LA LB LC vss inductor3 w=6u s=2.1u d=173u nr_r=5
.ends coil
