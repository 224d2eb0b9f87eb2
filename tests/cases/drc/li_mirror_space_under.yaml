# An li1 stub on the output Y reaching 0.08 um from the inverter's right edge. Alone it
# is clean (nothing of the cell is within li.3 of it); in the context the cell's mirrored
# copy abuts that edge, so the stub meets its own mirror image 0.16 um away (li.3 is
# 0.17): must fail.  The stub overlaps the Y bar (x 0.82..1.05) so it adds no li1 island
# of its own; y 1.10..1.45 is clear of every other li1 shape of the cell.
why: li1 0.08 um from the right edge, 0.16 um from its mirror image
edits:
  - {op: add, layer: li, rect: [1.0, 1.10, 1.30, 1.45]}
expect: fail
alone: clean
magic_rule: "li.3"
klayout_rule: "li.3"
