# fa_1's A and B traded on the .SUBCKT line (two inputs): the port-order check fails LVS.
damage: cdl_ports
cell: viafinger_hd__fa_1
pair: [A, B]
expect: caught
