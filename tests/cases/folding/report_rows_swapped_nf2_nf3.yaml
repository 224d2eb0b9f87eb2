# nfet rows nf 2 (even: one inner drain) and nf 3 (odd: one end drain) traded, whole lines
check: report
edits:
  - {op: swap_rows, kind: nfet, a: 2, b: 3}
expect: fail
must_mention: "nfet: nf column"
