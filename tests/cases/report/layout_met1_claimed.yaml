# a met1 use claimed where the GDS has none off the rails
expect: fail
must_mention: "met1"
edits:
  - {op: replace, old: "met1 inside the cell: none (the rails aside).", new: "met1 inside the cell: 1 use (each OBS in the LEF, the rails aside)."}
