# one max_capacitance_step below the measured (x 0.9994): inside MAXCAP_TOL, passes
expect: pass
edits:
  - {op: scale, table: aim, row: "max_capacitance Y (pF)", corner: tt, columns: [ours], factor: 0.9994}
