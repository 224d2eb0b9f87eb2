# the area one unit of its last printed digit up
edits:
  - {op: last_digit, at: size.area, by: 1}
expect: fail
must_mention: "size area"
