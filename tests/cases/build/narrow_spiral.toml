# ----------------------------------------------------------------------------
# narrow_spiral.toml   track under the TopMetal2 width rule
# ----------------------------------------------------------------------------

[spiral_test]
width   = 1.0
spacing = 2.1
inner   = 60.0
turns   = 3
