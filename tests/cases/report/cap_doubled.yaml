# input capacitance of both cells doubled at tt (ratio unchanged)
expect: fail
must_mention: "input cap A (fF) ours tt"
edits:
  - {op: scale, row: "input cap A (fF)", columns: ["ours tt", "kit tt"], factor: 2.0}
