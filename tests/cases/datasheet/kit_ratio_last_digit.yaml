# a ratio of the kit comparison one unit of its last printed digit up
edits:
  - {op: last_digit, at: kit.rows.2.ss.ratio, by: 1}
expect: fail
must_mention: "kit worst energy per transition @ 0.005 pF (fJ) ss ratio"
