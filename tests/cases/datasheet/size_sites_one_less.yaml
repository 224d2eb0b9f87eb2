# one site fewer than the report and the GDS
edits:
  - {op: set, at: size.sites, value: "15"}
expect: fail
must_mention: "size sites"
