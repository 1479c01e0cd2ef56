sp_through: spdt_ka S-parameters, antenna arm on, 26.5 to 40 GHz
* ----------------------------------------------------------------------------
* sp_through.sp   S-parameters with the antenna arm on
* ----------------------------------------------------------------------------
* The .sp analysis terminates rfin and ant in 50 Ohm; the load arm ends in
* its own on-chip resistor. The post script abirs.rf reads sp_through.dat,
* writes spdt_ka_through.s2p and prints the figures.

* controls
Vctl   ctrl   0 {vdd}
Vctlb  ctrl_b 0 0
Vdd    vdd    0 {vdd}

* ports
Vrf    rfin   0 dc 0 ac 1 portnum 1 z0 50
Vant   ant    0 dc 0 ac 1 portnum 2 z0 50

Xdut rfin ant ctrl ctrl_b vdd 0 spdt_ka

.control
set wr_singlescale
set wr_vecnames
sp lin 28 26.5e9 40e9
wrdata sp_through.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
