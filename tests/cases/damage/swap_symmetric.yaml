# A NOR2 whose p network is two series stacks, A-B and B-A, in parallel: netgen matches the
# CDL against itself with A and B traded, so the pair is symmetric and the swap is refused.
damage: swap
cell: tnor2
cdl: nor2_symmetric.cdl
pair: [A, B]
expect: refused
