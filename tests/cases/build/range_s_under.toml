# ----------------------------------------------------------------------------
# range_s_under.toml   spacing just under the model's fitted range
# ----------------------------------------------------------------------------

[spiral_test]
width   = 4.0
spacing = 2.05
inner   = 60.0
turns   = 3
