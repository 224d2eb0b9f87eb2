# fa_1: the met1 shapes stated but no use listed
cell: viafinger_hd__fa_1
expect: fail
must_mention: "met1 uses listed"
edits:
  - {op: regex, pattern: "\\| met1 \\| reason \\|\\n\\|---\\|---\\|\\n(\\|[^\\n]*\\n)+", repl: ""}
