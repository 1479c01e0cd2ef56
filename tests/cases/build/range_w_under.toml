# ----------------------------------------------------------------------------
# range_w_under.toml   track width just under the model's fitted range
# ----------------------------------------------------------------------------

[spiral_test]
width   = 2.05
spacing = 2.1
inner   = 60.0
turns   = 3
