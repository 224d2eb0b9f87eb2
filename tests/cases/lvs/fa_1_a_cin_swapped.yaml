# fa_1 with A and CIN swapped at the pins: the two li1 labels trade their texts (the carry
# stage is not symmetric in A and CIN, so the layout is a different circuit under those
# pin names). LVS must fail.
cell: viafinger_hd__fa_1
edits:
  - {op: swap_labels, layer: li.label, texts: [A, CIN]}
expect: fail
