# a p device listed in the n row
cell: viafinger_hd__fa_1
edit: {n_is: [0, MP13]}
expect: "pfet"
