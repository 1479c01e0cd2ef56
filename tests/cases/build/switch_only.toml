# ----------------------------------------------------------------------------
# switch_only.toml   the switch cell of ka_cells alone
# ----------------------------------------------------------------------------

[switch_cell]
fingers        = 28
finger_width   = 2.0
length         = 0.13
resistor_width = 0.5
rg_length      = 9.57
rb_length      = 9.57
rn_length      = 9.57
