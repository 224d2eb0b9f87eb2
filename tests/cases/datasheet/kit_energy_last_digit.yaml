# the kit cell's mean energy per transition @ 20 fF at tt one unit of its last printed digit down
edits:
  - {op: last_digit, at: kit.rows.5.tt.kit, by: -1}
expect: fail
must_mention: "kit mean energy per transition @ 0.02 pF (fJ) tt kit"
