# The inverter against a CDL whose nfet gate and drain are swapped.
cell: viafinger_hd__inv_1
cdl_replace: ["XMN0 Y A VGND", "XMN0 A Y VGND"]
expect: fail
