# the tables' input transition stated as the index_1 point below the one they show
edits:
  - {op: set, at: timing.slew, value: "0.0531329"}
expect: fail
must_mention: "timing input transition"
