# a figure of the kit column traded with ours: worst delay @ 5 fF at tt
edits:
  - {op: swap, a: kit.rows.0.tt.ours, b: kit.rows.0.tt.kit}
expect: fail
must_mention: "kit worst delay @ 0.005 pF (ps) tt ours"
