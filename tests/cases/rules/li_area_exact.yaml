# li.area (li.6, missing in PDKMaster) 0.0561 um2: a 0.33 x 0.17 li1 island passes.
rule: li.area
value: 0.0561
cell: template
sites: 4
edits:
  - {op: add, layer: li, rect: [0.5, 1.2, 0.83, 1.37]}
expect: pass
