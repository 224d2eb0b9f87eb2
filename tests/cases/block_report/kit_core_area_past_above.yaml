# core area 0.011 um^2 above the re-derived one: past the 0.01 um^2 tolerance (the other side of kit_core_area_past)
column: kit
figure: core_area
offset: 0.011
expect: fail
