# ha_1 with its NAND2 output (net majb) cut: the met1 Rn wire that joins majb's n contact
# (the strip start after the break, the drain of MN1) to the riser MV is removed, so the n
# stack's majb is a net of its own (the n contact reaches the rest of majb in met1 only).
# LVS must fail.
cell: viafinger_hd__ha_1
edits:
  - {op: remove, layer: met1, rect: [2.91, 0.43, 3.47, 0.57]}
expect: fail
