* series_loss.spice   stand-in switch, one series resistor rfin to ant
.subckt spdt_ka rfin ant ctrl ctrl_b vdd vss
Rseries rfin ant 33.352
Rctrl   ctrl   vss 1meg
Rctrlb  ctrl_b vss 1meg
Rvdd    vdd    vss 1meg
.ends spdt_ka
