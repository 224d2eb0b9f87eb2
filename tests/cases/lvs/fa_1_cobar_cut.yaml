# fa_1 with its carry-bar node (net cobar) cut: the met1 row wire Rn that joins the n-row
# cobar contact (gap 3, the drains of MN1 and MN3) to the riser CV is removed, so the n
# network's cobar is a net of its own (cobar's route is met1 only: the contact's li1 and
# the mcon's li1 overlap, so no li1 segment can cut it). LVS must fail.
cell: viafinger_hd__fa_1
edits:
  - {op: remove, layer: met1, rect: [0.5, 0.455, 1.78, 0.595]}
expect: fail
