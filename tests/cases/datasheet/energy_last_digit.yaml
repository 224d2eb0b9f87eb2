# the worst arc's rise_power (internal energy) at ss one unit of its last printed digit up
edits:
  - {op: last_digit, at: timing.corners.ss.rise_power.3, by: 1}
expect: fail
must_mention: "timing ss rise_power (fJ) [3]"
