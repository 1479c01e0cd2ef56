sp_isolate: spdt_ka S-parameters, load arm on, 26.5 to 40 GHz
* ----------------------------------------------------------------------------
* sp_isolate.sp   S-parameters with the load arm on
* ----------------------------------------------------------------------------
* The .sp analysis terminates rfin and ant in 50 Ohm; the load arm ends in
* its own on-chip resistor. The post script abirs.rf reads sp_isolate.dat,
* writes spdt_ka_isolate.s2p and prints the figures.

* controls
Vctl   ctrl   0 0
Vctlb  ctrl_b 0 {vdd}
Vdd    vdd    0 {vdd}

* ports
Vrf    rfin   0 dc 0 ac 1 portnum 1 z0 50
Vant   ant    0 dc 0 ac 1 portnum 2 z0 50

Xdut rfin ant ctrl ctrl_b vdd 0 spdt_ka

.control
set wr_singlescale
set wr_vecnames
sp lin 28 26.5e9 40e9
wrdata sp_isolate.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
