# Two plates filling the y ends of the domain over its full height
#
# This is lateral_x turned by 90 degrees, so the field runs along y only.
# The closed form is the same parallel mix, C = eps0 * W * sum(k_i * t_i) / gap,
# over PSG, LINT, NILD2, NILD3 and the NILD4 below the domain top, with W of
# 1 um across the field and a gap of 3 um. The plates are drawn on met3
# because it has no conformal layer.
name = "lateral_y"
domain = [0.0, 1.0, 0.0, 3.4, 2.5]
substrate = false

[[conductor]]
name = "south"
layer = "met3"
box = [0.0, 0.0, 1.0, 0.2]
bottom = 0.0
top = 2.5

[[conductor]]
name = "north"
layer = "met3"
box = [0.0, 3.2, 1.0, 3.4]
bottom = 0.0
top = 2.5
