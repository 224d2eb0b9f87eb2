# fa_1 with its carry-bar node (net cobar) cut: the li1 run along the n stub track that joins
# the n-row cobar contact (gap 3, the drains of MN1 and MN3) to the join column beside the
# COUT inverter's contact is removed, so the n network's cobar is a net of its own (the
# contact's li1 and the column are drawn apart from the run, so removing it cuts the net).
# LVS must fail.
cell: viafinger_hd__fa_1
edits:
  - {op: remove, layer: li, rect: [0.575, 0.635, 1.795, 0.805]}
expect: fail
