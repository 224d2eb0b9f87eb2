# core area 0.011 um^2 below the re-derived one: past the 0.01 um^2 tolerance
column: kit
figure: core_area
offset: -0.011
expect: fail
