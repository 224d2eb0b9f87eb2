# ha_1's first input and first output (A, COUT) traded on the .SUBCKT line of a copy of the
# hand CDL: netgen alone matches (it pairs pins by name), the port-order check fails LVS.
damage: cdl_ports
cell: viafinger_hd__ha_1
expect: caught
