# fa_1: one met1 shape fewer stated than the GDS has off the rails
cell: viafinger_hd__fa_1
expect: fail
must_mention: "met1 shapes stated"
edits:
  - {op: regex, pattern: "met1 inside the cell: (\\d+) shapes", repl: "met1 inside the cell: 7 shapes"}
