# xor2_1's A and B labels traded twice: back where they were, not applied.
damage: swap
cell: viafinger_hd__xor2_1
pair: [A, B]
twice: true
expect: not_applied
