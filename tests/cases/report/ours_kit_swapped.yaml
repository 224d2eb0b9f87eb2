# ours and kit columns exchanged on every row, ratios recomputed (a consistent-looking report
# with the sides mixed up): the ratio column inverts and the signed fall energies move > 1 %.
expect: fail
must_mention: ratio
edits:
  - {op: swap_sides}
