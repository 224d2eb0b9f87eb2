# another variant breaks the same constraints as the chosen one with a 0.01 % larger objective:
# the chosen one stays
expect: pass
edits:
  - {op: beat_chosen, factor: 1.0001}
