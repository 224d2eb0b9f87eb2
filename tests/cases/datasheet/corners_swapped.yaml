# the tt and ff timing blocks traded under their corner titles (tt's and ff's worst arc is the same)
edits:
  - {op: swap, a: timing.corners.tt, b: timing.corners.ff}
expect: fail
must_mention: "timing tt load (fF)"
