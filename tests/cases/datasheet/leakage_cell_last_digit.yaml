# cell_leakage_power at tt one unit of its last printed digit down
edits:
  - {op: last_digit, at: leak_cell.tt, by: -1}
expect: fail
must_mention: "cell_leakage_power tt"
