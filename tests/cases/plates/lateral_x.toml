# Two plates filling the x ends of the domain over its full height
#
# With no substrate plane and Neumann faces elsewhere, the field runs along x
# only and crosses the dielectrics side by side. The plates then form a
# parallel mix, C = eps0 * W * sum(k_i * t_i) / gap, over PSG, LINT, NILD2,
# NILD3 and the NILD4 below the domain top. Here W is 1 um and the gap 3 um.
# The plates are drawn on met3 because it has no conformal layer, which would
# change the permittivity beside them.
name = "lateral_x"
domain = [0.0, 3.4, 0.0, 1.0, 2.5]
substrate = false

[[conductor]]
name = "left"
layer = "met3"
box = [0.0, 0.0, 0.2, 1.0]
bottom = 0.0
top = 2.5

[[conductor]]
name = "right"
layer = "met3"
box = [3.2, 0.0, 3.4, 1.0]
bottom = 0.0
top = 2.5
