# Two parallel met1 wires over the substrate at minimum width and space
#
# The wires run along y through a thin domain with Neumann ends, so the field
# is two-dimensional and the capacitance per length does not depend on the
# domain's length. The domain is the wires' extent up to the top of met1, in
# open space: cells grow beside the wires along x and above met1 out to the
# label step's walls.
name = "wire_pair"
domain = [0.0, 0.42, 0.0, 0.01, 1.7361]

[walls]
sides = ["x"]

[[conductor]]
name = "left"
layer = "met1"
box = [0.0, 0.0, 0.14, 0.01]

[[conductor]]
name = "right"
layer = "met1"
box = [0.28, 0.0, 0.42, 0.01]
