# ----------------------------------------------------------------------------
# spdt_range_l3.toml   spdt_ka with L3 wider than the fitted range
# ----------------------------------------------------------------------------
# The hand-picked switch with the track of L3 widened to 10.5 um, past
# the 10 um top of the model's fitted range, and its inner diameter
# raised to 100 um so that it can be drawn.

[spdt_ka]
length         = 0.13    # um, every device
resistor_width = 0.5     # um, rppd gate, body and well resistors
rg_length      = 9.57    # um, 5 kOhm at tt
rb_length      = 9.57
rn_length      = 9.57

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The shunt devices have an even finger count, so both outer diffusions are
# sources and each is grounded on both sides of its fingers.

[spdt_ka.m1]               # series, antenna arm, 56 um
fingers      = 28
finger_width = 2.0

[spdt_ka.m2]               # shunt, antenna arm, 30 um
fingers      = 12
finger_width = 2.5

[spdt_ka.m3]               # series, load arm, 56 um
fingers      = 28
finger_width = 2.0

[spdt_ka.m4]               # shunt, load arm, 30 um
fingers      = 12
finger_width = 2.5

# ----------------------------------------------------------------------------
# Spirals, TopMetal2 octagons
# ----------------------------------------------------------------------------

[spdt_ka.l1]
width   = 4.0
spacing = 2.1
inner   = 49.0
turns   = 3

[spdt_ka.l2]
width   = 4.0
spacing = 2.1
inner   = 64.5
turns   = 2

[spdt_ka.l3]
width   = 10.5
spacing = 2.1
inner   = 100.0
turns   = 3

[spdt_ka.l4]
width   = 4.0
spacing = 2.1
inner   = 42.5
turns   = 4

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------

[spdt_ka.rl]               # rsil, 50 Ohm at tt
width  = 2.0
length = 13.06
