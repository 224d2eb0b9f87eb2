# COUT's function without its B&CIN term
edits:
  - {op: set, at: functions.0.1, value: "(A&B) | (A&CIN)"}
expect: fail
must_mention: "function of COUT"
