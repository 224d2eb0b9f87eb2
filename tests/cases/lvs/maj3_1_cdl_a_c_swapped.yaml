# maj3_1's hand CDL with inputs A and C trading places on every device line (the port list
# unchanged), against the layout as drawn. The topology is not symmetric in A and C:
# A gates four devices (the A-B series pair and the A|B pair), C two. LVS must fail.
cell: viafinger_hd__maj3_1
cdl_swap: [A, C]
expect: fail
