# The inverter at exactly the kit inv_1 width (3 sites): passes.
cell: viafinger_hd__inv_1
params: {sites: 3}
expect: pass
