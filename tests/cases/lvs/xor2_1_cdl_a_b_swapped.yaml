# xor2_1's hand CDL with inputs A and B trading places on every device line (the port list
# unchanged), against the layout as drawn. The topology is not symmetric in A and B:
# the NOR2's p stack has A at VPWR and B at nor, the AOI21's n stack B at X and A at VGND. LVS must fail.
cell: viafinger_hd__xor2_1
cdl_swap: [A, B]
expect: fail
