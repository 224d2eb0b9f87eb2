# rise and fall energy exchanged at 0.005 pF
expect: fail
must_mention: "rise_energy @ 0.005 pF"
edits:
  - {op: swap_rows, a: "rise_energy @ 0.005 pF (fJ)", b: "fall_energy @ 0.005 pF (fJ)"}
