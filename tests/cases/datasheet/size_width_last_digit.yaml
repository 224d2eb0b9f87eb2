# the width one unit of its last printed digit up
edits:
  - {op: last_digit, at: size.width, by: 1}
expect: fail
must_mention: "size width"
