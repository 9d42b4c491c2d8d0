# Test input for tests/test_report.py and tests/test_metrics.py, not a measurement: round made-up
# plate values in the format that scripts/plate_offsets.py writes to tech/sky130A/plate_offsets.toml.

[[pair]]
upper = "met1"
lower = "substrate"
magic_fF = 9.0
label_fF = 10.0
offset = -0.1
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2

[[pair]]
upper = "met2"
lower = "substrate"
magic_fF = 19.0
label_fF = 20.0
offset = -0.05
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2

[[pair]]
upper = "met3"
lower = "substrate"
magic_fF = 30.0
label_fF = 30.0
offset = 0.0
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2

[[pair]]
upper = "met4"
lower = "substrate"
magic_fF = 42.0
label_fF = 40.0
offset = 0.05
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2

[[pair]]
upper = "met5"
lower = "substrate"
magic_fF = 55.0
label_fF = 50.0
offset = 0.1
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2

[[pair]]
upper = "met2"
lower = "met1"
magic_fF = 54.0
label_fF = 60.0
offset = -0.1
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2

[[pair]]
upper = "met3"
lower = "met2"
magic_fF = 63.0
label_fF = 70.0
offset = -0.1
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2

[[pair]]
upper = "met4"
lower = "met3"
magic_fF = 76.0
label_fF = 80.0
offset = -0.05
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2

[[pair]]
upper = "met5"
lower = "met4"
magic_fF = 90.0
label_fF = 90.0
offset = 0.0
magic_area = 9.0
label_area = 10.0
closed_form_area = 10.0
area_offset = -0.1
magic_edge = 44.0
label_edge = 40.0
edge_offset = 0.1
open_edge = 55.0
open_edge_offset = -0.2
