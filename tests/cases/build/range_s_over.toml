# ----------------------------------------------------------------------------
# range_s_over.toml   spacing just over the model's fitted range
# ----------------------------------------------------------------------------

[spiral_test]
width   = 4.0
spacing = 5.05
inner   = 60.0
turns   = 3
