* ----------------------------------------------------------------------------
* spdt_ka.spice   stand-in extraction, one series strap
* ----------------------------------------------------------------------------
* rfin to ant: a 60 um TopMetal2 strap of 10 um (two resistors of its
* drawn 66 mOhm) and a 1 Ohm device on Metal1.
.subckt spdt_ka rfin ant ctrl ctrl_b vdd vss
Rext_1 rfin rfin.$1.TopMetal2 0.033
Rext_2 rfin.$1.TopMetal2 rfin.$2.TopMetal2 0.033
Rext_3 rfin.$2.TopMetal2 rfin.$3.Metal1 0.01
Rdev rfin.$3.Metal1 ant 1
.ends spdt_ka
