# the chosen variant's output stage pfet W one 0.005 um grid step below the kit's
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_output_w, kind: pfet, delta: -0.005}
