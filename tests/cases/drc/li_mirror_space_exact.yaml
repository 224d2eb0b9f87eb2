# The same stub 0.085 um from the right edge: 0.17 um from its mirror image, exactly
# li.3: must pass.
why: li1 0.085 um from the right edge, exactly li.3 from its mirror image
edits:
  - {op: add, layer: li, rect: [1.0, 1.10, 1.295, 1.45]}
expect: pass
alone: clean
