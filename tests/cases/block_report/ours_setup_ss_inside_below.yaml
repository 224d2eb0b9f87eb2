# worst setup slack at ss 0.0009 ns below the re-derived one: inside the 0.001 ns tolerance (the other side of ours_setup_ss_inside)
column: ours
figure: setup_ss
offset: -0.0009
expect: pass
