# ----------------------------------------------------------------------------
# range_turns_over.toml   one turn more than the model's fitted range
# ----------------------------------------------------------------------------

[spiral_test]
width   = 2.1
spacing = 2.1
inner   = 60.0
turns   = 6
