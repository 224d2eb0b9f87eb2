# maj3_1 with its stage output (net xbar) cut: the li1 track N over the VGND contact, which
# joins the n-row xbar contact (the drains of MN1 and MN3) to the ring's riser R on the
# inverter's gate contact, is removed, so the n network's xbar is a net of its own. LVS must
# fail.
cell: viafinger_hd__maj3_1
edits:
  - {op: remove, layer: li, rect: [0.525, 0.635, 1.275, 0.805]}
expect: fail
