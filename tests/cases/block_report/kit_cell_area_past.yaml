# cell area 0.021 um^2 above the re-derived one: past the 0.02 um^2 tolerance
column: kit
figure: cell_area
offset: 0.021
expect: fail
