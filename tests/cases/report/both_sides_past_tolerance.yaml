# just past the limit: ours and kit both 1.2 % slower (ratio unchanged) -- outside REL_TOL 1 %
expect: fail
must_mention: "cell_fall @ 0.02 pF (ps) ours tt"
edits:
  - {op: scale, row: "cell_fall @ 0.02 pF (ps)", columns: ["ours tt", "kit tt"], factor: 1.012}
