# the worst arc's fall_transition at ff, the first load, one unit of its last printed digit down
edits:
  - {op: last_digit, at: timing.corners.ff.fall_transition.0, by: -1}
expect: fail
must_mention: "timing ff fall_transition (ps) [0]"
