# ----------------------------------------------------------------------------
# range_edges.toml   spiral on the model's fitted range edges
# ----------------------------------------------------------------------------

[spiral_test]
width   = 10.0
spacing = 5.0
inner   = 120.0
turns   = 5
