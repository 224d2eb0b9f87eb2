# core area 0.009 um^2 above the re-derived one: inside the 0.01 um^2 tolerance (the other side of kit_core_area_inside)
column: kit
figure: core_area
offset: 0.009
expect: pass
