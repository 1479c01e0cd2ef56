* ----------------------------------------------------------------------------
* spdt_ka.spice   schematic ports of the stand-in
* ----------------------------------------------------------------------------
.subckt spdt_ka rfin ant ctrl ctrl_b vdd vss
.ends spdt_ka
