# a variant that does not fit gives no reason
expect: fail
must_mention: "without a reason"
edits:
  - {op: drop_reason}
