# the reason why one site less does not fit left out
expect: fail
must_mention: "no reason why one site less"
edits:
  - {op: regex, pattern: "One site less \\([^\\n]*\\n", repl: "\n"}
