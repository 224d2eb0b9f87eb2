# ha_1 with A and B swapped at the pins: the two li1 labels trade their texts. The cell is
# not symmetric in A and B (the NAND2's n stack has B at majb and A at VGND, the OAI21's p
# stack A at sumb and B at VPWR), so under those pin names the layout is a different
# circuit. LVS must fail.
cell: viafinger_hd__ha_1
edits:
  - {op: swap_labels, layer: li.label, texts: [A, B]}
expect: fail
