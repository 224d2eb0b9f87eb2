# the sign-off line reports a DRC error
expect: fail
must_mention: "sign-off"
edits:
  - {op: replace, old: "context: 0 errors", new: "context: 1 errors"}
