# ----------------------------------------------------------------------------
# range_d_under.toml   inner diameter just under the model's fitted range
# ----------------------------------------------------------------------------

[spiral_test]
width   = 2.1
spacing = 2.1
inner   = 14.95
turns   = 1
