# core area 0.009 um^2 below the re-derived one: inside the 0.01 um^2 tolerance
column: kit
figure: core_area
offset: -0.009
expect: pass
