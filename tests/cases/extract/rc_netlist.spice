* Small RC netlist in the form kpex 2.5D writes
.SUBCKT demo well gate body s d vss
X$1 d.P0.nSD gate s.P0.nSD body sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13
+ ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$2 gate ctrl vss rppd w=5e-07 l=9.57e-06 ps=0 b=0 m=1
Rext_1 d d.P0.nSD 0.5
Rext_2 s s.P0.nSD 0.25
Cext_1 body d 0.0016451f
Cext_2 d s 1.2f
.ENDS demo
