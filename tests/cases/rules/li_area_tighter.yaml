# 0.005 um tighter: the island 0.325 x 0.17 (0.05525 um2) fails li.6.
rule: li.area
value: 0.05525
cell: template
sites: 4
edits:
  - {op: add, layer: li, rect: [0.5, 1.2, 0.825, 1.37]}
expect: fail
magic_rule: "li.6"
