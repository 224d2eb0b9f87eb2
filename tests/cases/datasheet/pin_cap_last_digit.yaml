# B's input capacitance at ss one unit of its last printed digit up (past the half unit of rounding)
edits:
  - {op: last_digit, at: pins.B.cap.ss, by: 1}
expect: fail
must_mention: "pin B C ss"
