# rise_power and fall_power rows traded at tt
edits:
  - {op: swap, a: timing.corners.tt.rise_power, b: timing.corners.tt.fall_power}
expect: fail
must_mention: "timing tt rise_power (fJ)"
