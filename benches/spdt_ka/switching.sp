switching: spdt_ka switching time, 30 GHz carrier at -10 dBm
* ----------------------------------------------------------------------------
* switching.sp   envelope at ant after complementary control steps
* ----------------------------------------------------------------------------
* The run starts with the load arm on. ctrl steps up at t_up (antenna arm
* on) and down at t_down, ctrl_b opposite, with 10 ps edges. The gates
* and bodies settle through 5 kOhm with a time constant near 0.5 ns, so
* each state is held 3 ns, after which its last 20 carrier periods are flat
* within 1 % of the swing, as abirs.post.switching requires. The time step
* is 1/32 of a carrier period.

.param t_up = 0.8n  t_down = 3.8n  t_stop = 6.8n  t_step = 1.0416667p
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

* controls
Vctl   ctrl   0 pulse(0 {vdd} {t_up} 10p 10p {t_down - t_up - 10p} 1)
Vctlb  ctrl_b 0 pulse({vdd} 0 {t_up} 10p 10p {t_down - t_up - 10p} 1)
Vdd    vdd    0 {vdd}

* carrier and load, -10 dBm available
Vsrc   src    0 dc 0 sin(0 0.2 30e9)
Rsrc   src    rfin 50
Rant   ant    0    50

Xdut rfin ant ctrl ctrl_b vdd 0 spdt_ka

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(ctrl) v(ant)
tran $&t_step $&t_stop 0 $&t_step
wrdata switching.dat v(ctrl) v(ant)
.endc
.end
