# SUM's max_capacitance at ff one unit of its last printed digit down
edits:
  - {op: last_digit, at: pins.SUM.max_cap.ff, by: -1}
expect: fail
must_mention: "pin SUM max C ff"
