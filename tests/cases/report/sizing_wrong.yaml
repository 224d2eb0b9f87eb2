# the notes line states the pfet 20 % wider than drawn
expect: fail
must_mention: "notes line"
edits:
  - {op: replace, old: "wn 0.65, wp 1.0.", new: "wn 0.65, wp 1.2."}
