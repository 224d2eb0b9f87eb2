# xor2_1 with A and B swapped at the pins: the two li1 labels trade their texts. The function
# is symmetric in A and B but the circuit is not: the NOR2's p stack has A at VPWR and B at nor,
# the AOI21's n stack B at X and A at VGND, so under swapped names the layout is the circuit
# with both series orders reversed. LVS must fail.
cell: viafinger_hd__xor2_1
edits:
  - {op: swap_labels, layer: li.label, texts: [A, B]}
expect: fail
