# SYMMETRY X Y without R90 (what the writer gave before): every kit macro says X Y R90.
description: SYMMETRY X Y instead of the kit's X Y R90
cell: viafinger_hd__fa_1
edit_lef: ["SYMMETRY X Y R90 ;", "SYMMETRY X Y ;"]
expect: "SYMMETRY is X Y, expected X Y R90"
