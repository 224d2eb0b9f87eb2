# a column naming a device the CDL does not have
cell: viafinger_hd__fa_1
edit: {rename: [0, MN99]}
expect: "MN99"
