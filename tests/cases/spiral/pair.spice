* ----------------------------------------------------------------------------
* pair.spice   two spirals for the spiral layout check
* ----------------------------------------------------------------------------
.subckt pair a b c sub
L1 a b sub inductor2 w=5u s=2.1u d=60u nr_r=3
XL2 b c sub inductor2
+ w=4u s=2.1u d=50u nr_r=2
.ends
