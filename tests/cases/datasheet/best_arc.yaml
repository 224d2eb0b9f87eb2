# min for max: every corner drawn with its best arc (smallest delay) instead of its worst
arcs: best
expect: fail
must_mention: "worst arc tt"
