# the chosen variant's output stage nfet W equal to the kit's: within the rule
expect: pass
edits:
  - {op: chosen_output_w, kind: nfet, delta: 0.0}
