# just inside the limit: ours and kit both 0.8 % slower (ratio unchanged) -- within REL_TOL 1 %
expect: pass
edits:
  - {op: scale, row: "cell_fall @ 0.02 pF (ps)", columns: ["ours tt", "kit tt"], factor: 1.008}
