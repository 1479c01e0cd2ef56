# ----------------------------------------------------------------------------
# range_w_over.toml   track width just over the model's fitted range
# ----------------------------------------------------------------------------

[spiral_test]
width   = 10.05
spacing = 2.1
inner   = 100.0
turns   = 3
