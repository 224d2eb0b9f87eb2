# the header sentence claims 2 sites
expect: fail
must_mention: "header says 2 sites"
edits:
  - {op: replace, old: "drive 1; 3 sites (1.38 um)", new: "drive 1; 2 sites (0.92 um)"}
