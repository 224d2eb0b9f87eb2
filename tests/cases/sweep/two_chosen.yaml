# two variants marked chosen
expect: fail
must_mention: "chosen rows"
edits:
  - {op: choose_also}
