# ----------------------------------------------------------------------------
# undrawable_spiral.toml   crossovers do not fit inside this spiral
# ----------------------------------------------------------------------------

[spiral_test]
width   = 5.0
spacing = 2.1
inner   = 20.0
turns   = 3
