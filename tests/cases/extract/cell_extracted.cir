* Small device netlist in the form the kit LVS deck writes

.SUBCKT demo LA|la LB|lb gate body sub d s sub!
M$1 s gate d body sg13_lv_nmos L=0.13u W=2u AS=0.68p AD=0.38p PS=4.68u
+ PD=2.38u rfmode=0
R$2 gate ctrl sub! rppd w=0.5u l=9.57u ps=0u b=0 m=1
L$3 LA|la LB|lb sub! inductor w=5u s=2.1u d=60u nr_r=3
R$4 sub sub! ptap1 A=4p P=8u
.ENDS demo
