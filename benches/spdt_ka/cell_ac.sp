cell_ac: switch_cell on resistance and off capacitances at 33 GHz
* ----------------------------------------------------------------------------
* cell_ac.sp   switch cell two-port, gate at vdd and at 0 V
* ----------------------------------------------------------------------------
* Each instance drives one port with the other port shorted at AC, so the
* series branch of the pi model is i(Vs) per volt at port d.

Vdd  vdd 0 {vdd}

* gate at vdd, drive at d
Xon  don son vdd vdd 0 switch_cell
Vond don 0 dc 0 ac 1
Vons son 0 dc 0

* gate at 0 V, drive at d
Xoff doff soff 0 vdd 0 switch_cell
Voffd doff 0 dc 0 ac 1
Voffs soff 0 dc 0

* gate at 0 V, drive at s
Xrev drev srev 0 vdd 0 switch_cell
Vrevd drev 0 dc 0
Vrevs srev 0 dc 0 ac 1

* body and well bias of each instance
.nodeset v(xon.body)=0  v(xon.well)={vdd}
.nodeset v(xoff.body)=0 v(xoff.well)={vdd}
.nodeset v(xrev.body)=0 v(xrev.well)={vdd}

.control
ac lin 1 33e9 33e9
let omega = 2*pi*33e9
let y_on = i(vons)
let ron = real(1/y_on)
let coff = imag(i(voffs))/omega*1e15
let cd = imag(-i(voffd)-i(voffs))/omega*1e15
let cs = imag(-i(vrevs)-i(vrevd))/omega*1e15
echo "ron_ohm = $&ron"
echo "coff_ff = $&coff"
echo "cd_off_ff = $&cd"
echo "cs_off_ff = $&cs"
.endc
.end
