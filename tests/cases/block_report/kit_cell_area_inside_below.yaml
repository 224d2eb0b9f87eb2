# cell area 0.019 um^2 below the re-derived one: inside the 0.02 um^2 tolerance (the other side of kit_cell_area_inside)
column: kit
figure: cell_area
offset: -0.019
expect: pass
