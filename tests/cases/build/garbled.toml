[spiral_test
width = 5.0
