* Small extraction with each group of capacitors
.subckt demo la lb sub
XL1 la lb sub inductor2 w=5u s=2.1u d=60u nr_r=3 postsim=1
CXL1_la la L1_la_sub 6e-15
RXL1_la L1_la_sub sub 5000
CYL1_la L1_la_sub sub 10f
CW1 la lb 1.5e-15
Cext_2 la sub 0.5f
CJW1 body well 100f
CJS1 well sub 30f
.ends demo
