# An n-tap drawn on 65/20 (diff under nsdm inside nwell): Magic reads it as a tap, the
# layer check must reject it.
edits:
  - {op: add, layer: nsdm, rect: [1.1, 1.9, 1.38, 2.3]}
  - {op: add, layer: diff, rect: [1.15, 1.95, 1.3, 2.25]}
expect: fail
message: "not transistor diffusion"
