* Small extraction with each group of capacitors
.subckt demo la lb sub
XL1 la lb sub inductor2 w=5u s=2.1u d=60u nr_r=3 postsim=1
CXL1_A la L1_sub_a 6e-15
RLL1_A L1_sub_a L1_sub_end 700 tc1=0.0073 tc2=1.5e-05
CLL1_A L1_sub_a L1_sub_end 40f
CXL1_B lb L1_sub_b 6e-15
RLL1_B L1_sub_b L1_sub_end 700 tc1=0.0073 tc2=1.5e-05
CLL1_B L1_sub_b L1_sub_end 40f
REL1 L1_sub_end sub 3000 tc1=0.0073 tc2=1.5e-05
CEL1 L1_sub_end sub 10f
CW1 la lb 1.5e-15
Cext_2 la sub 0.5f
CJW1 body well 100f
CJS1 well sub 30f
.ends demo
