spiral_ac: spiral_test inductance, resistance and Q at 33 GHz, LB grounded
* ----------------------------------------------------------------------------
* spiral_ac.sp   spiral inductance, resistance and Q at 33 GHz
* ----------------------------------------------------------------------------

Xdut la 0 0 spiral_test
Vin  la 0 dc 0 ac 1

.control
ac lin 1 33e9 33e9
let omega = 2*pi*33e9
let z = 1/(-i(vin))
let l_ph = imag(z)/omega*1e12
let r = real(z)
let q = imag(z)/real(z)
echo "l_33g_ph = $&l_ph"
echo "r_33g_ohm = $&r"
echo "q_33g = $&q"
.endc
.end
