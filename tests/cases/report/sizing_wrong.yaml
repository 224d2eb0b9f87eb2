# the sizing sentence states the pfet 20 % wider than drawn
expect: fail
must_mention: "sizing says"
edits:
  - {op: replace, old: "nfet 0.65 / pfet 1.00 um", new: "nfet 0.65 / pfet 1.20 um"}
