# ----------------------------------------------------------------------------
# spiral_only.toml   the spiral test cell of ka_cells alone
# ----------------------------------------------------------------------------

[spiral_test]
width   = 5.0
spacing = 2.1
inner   = 60.0
turns   = 3
