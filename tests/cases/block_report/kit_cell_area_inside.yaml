# cell area 0.019 um^2 above the re-derived one: inside the 0.02 um^2 tolerance
column: kit
figure: cell_area
offset: 0.019
expect: pass
