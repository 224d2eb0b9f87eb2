# the worst arc's cell_rise at tt, the last load, one unit of its last printed digit up
edits:
  - {op: last_digit, at: timing.corners.tt.cell_rise.6, by: 1}
expect: fail
must_mention: "timing tt cell_rise (ps) [6]"
