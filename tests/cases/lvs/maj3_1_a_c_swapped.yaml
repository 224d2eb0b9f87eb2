# maj3_1 with A and C swapped at the pins: the two li1 labels trade their texts. The stage
# is not symmetric in A and C (A gates four devices, C two), so the layout under those pin
# names is a different circuit. LVS must fail.
cell: viafinger_hd__maj3_1
edits:
  - {op: swap_labels, layer: li.label, texts: [A, C]}
expect: fail
