# the kit comparison without its worst delay @ 20 fF row
edits:
  - {op: delete, at: kit.rows.1}
expect: fail
must_mention: "kit rows"
