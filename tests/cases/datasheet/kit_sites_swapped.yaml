# ha_1 (9 sites) and kit ha_1 (10 sites): the two site counts traded
cell: viafinger_hd__ha_1
edits:
  - {op: swap, a: kit.sites.ours, b: kit.sites.kit}
expect: fail
must_mention: "kit: no line"
