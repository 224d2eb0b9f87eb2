# the kit's cell_fall at the large load doubled at both corners (ratios recomputed)
expect: fail
must_mention: "cell_fall @ 0.02 pF (ps) kit"
edits:
  - {op: scale, row: "cell_fall @ 0.02 pF (ps)", columns: ["kit tt", "kit ss"], factor: 2.0}
