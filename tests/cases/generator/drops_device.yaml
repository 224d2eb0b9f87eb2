# fa_1's column order with the SUM inverter's n device left out: a clear error naming it.
cell: viafinger_hd__fa_1
edit: {drop: MN14}
expect: "MN14"
