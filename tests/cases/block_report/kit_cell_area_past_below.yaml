# cell area 0.021 um^2 below the re-derived one: past the 0.02 um^2 tolerance (the other side of kit_cell_area_past)
column: kit
figure: cell_area
offset: -0.021
expect: fail
