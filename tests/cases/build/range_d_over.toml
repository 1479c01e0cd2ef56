# ----------------------------------------------------------------------------
# range_d_over.toml   inner diameter just over the model's fitted range
# ----------------------------------------------------------------------------

[spiral_test]
width   = 4.0
spacing = 2.1
inner   = 120.05
turns   = 3
