# the layout section's "one site less" sentence names another site count than the GDS's minus one
expect: fail
must_mention: "one site less"
edits:
  - {op: regex, pattern: "One site less \\(\\d+ sites = [0-9.]+ um\\)", repl: "One site less (1 sites = 0.46 um)"}
