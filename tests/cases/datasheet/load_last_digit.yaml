# the third index_2 load at tt one unit of its last printed digit up
edits:
  - {op: last_digit, at: timing.corners.tt.loads.2, by: 1}
expect: fail
must_mention: "timing tt load (fF) [2]"
