# ----------------------------------------------------------------------------
# text_value.toml   a size given as text
# ----------------------------------------------------------------------------

[spiral_test]
width   = "five"
spacing = 2.1
inner   = 60.0
turns   = 3
