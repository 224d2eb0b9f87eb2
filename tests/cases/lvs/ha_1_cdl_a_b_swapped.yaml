# ha_1's hand CDL with inputs A and B trading places on every device line (the port list
# unchanged), against the layout as drawn. The topology is not symmetric in A and B:
# The NAND2's n stack has B at majb and A at VGND, the OAI21's p stack A at sumb and B at VPWR. LVS must fail.
cell: viafinger_hd__ha_1
cdl_swap: [A, B]
expect: fail
