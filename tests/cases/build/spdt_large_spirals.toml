# ----------------------------------------------------------------------------
# spdt_large_spirals.toml   spirals too large for the area row
# ----------------------------------------------------------------------------
# The hand-picked switch with every spiral's inner diameter raised to
# 120 um, the top of the model's fitted range, so that the floorplan
# exceeds 120000 um2.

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
inner   = 120.0
turns   = 3

[spdt_ka.l2]
width   = 4.0
spacing = 2.1
inner   = 120.0
turns   = 2

[spdt_ka.l3]
width   = 4.0
spacing = 2.1
inner   = 120.0
turns   = 3

[spdt_ka.l4]
width   = 4.0
spacing = 2.1
inner   = 120.0
turns   = 4

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------

[spdt_ka.rl]               # rsil, 50 Ohm at tt
width  = 2.0
length = 13.06
