# the page states another energy window than its figures were measured in
expect: fail
must_mention: "window"
edits:
  - {op: replace, old: "in the 5 ns window of the output edge", new: "in the 4 ns window of the output edge"}
