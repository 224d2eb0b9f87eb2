# The inverter drawn one site wider (4 sites) than kit inv_1 (3): must fail.
cell: viafinger_hd__inv_1
params: {sites: 4}
expect: fail
