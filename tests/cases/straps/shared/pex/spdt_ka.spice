* ----------------------------------------------------------------------------
* spdt_ka.spice   stand-in extraction, one shared return
* ----------------------------------------------------------------------------
* A 1 Ohm through path on Metal1 and two 100 Ohm shunts from ant that meet
* at the far end of a 100 um TopMetal2 ground bus of 20 um (its drawn
* 55 mOhm) to the vss pin.
.subckt spdt_ka rfin ant ctrl ctrl_b vdd vss
Rthru rfin ant 1
Ra ant vss.$1.TopMetal2 100
Rb ant vss.$1.TopMetal2 100
Rext_1 vss.$1.TopMetal2 vss 0.055
.ends spdt_ka
