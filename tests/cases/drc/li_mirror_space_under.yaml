# An li1 stub on the output Y reaching 0.08 um from the inverter's right edge. Alone it
# is clean (nothing of the cell is within li.3 of it); in the context the cell's mirrored
# copy abuts that edge, so the stub meets its own mirror image 0.16 um away (li.3 is
# 0.17): must fail.  The stub overlaps the output's vertical li1 bar (it adds no li1
# island of its own, which could not sit 0.08 from the edge clear of that bar); y
# 1.55..1.90 keeps it li.3 clear of the A pad below and the VPWR rail stub above.
why: li1 0.08 um from the right edge, 0.16 um from its mirror image
edits:
  - {op: add, layer: li, rect: [0.9, 1.55, 1.30, 1.90]}
expect: fail
alone: clean
magic_rule: "li.3"
klayout_rule: "li.3"
