# SYMMETRY Y R90: the row flip (X) missing, so a cell could not sit in a flipped row.
description: SYMMETRY Y R90 instead of the kit's X Y R90
cell: viafinger_hd__inv_1
edit_lef: ["SYMMETRY X Y R90 ;", "SYMMETRY Y R90 ;"]
expect: "SYMMETRY is Y R90, expected X Y R90"
