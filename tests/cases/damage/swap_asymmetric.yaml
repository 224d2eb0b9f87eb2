# The same NOR2 with one p stack (A at VPWR, B at Y): not symmetric in A and B, accepted.
damage: swap
cell: tnor2
cdl: nor2_stack.cdl
pair: [A, B]
expect: accepted
