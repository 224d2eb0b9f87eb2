# the chosen variant breaks at least one constraint (mean delay at tt, 1.0001x the kit's, recorded
# as unmet) while another variant meets every constraint at exactly its limit, with a larger
# objective (the kit's worst delay): the fewest unmet constraints come before the objective
expect: fail
must_mention: "ranks before"
edits:
  - {op: chosen_ratio, figure: "mean delay @ 0.005 pF tt (ps)", ratio: 1.0001, record: true}
  - {op: meet_all}
