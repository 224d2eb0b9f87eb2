# The same stub 0.085 um from the right edge: 0.17 um from its mirror image, exactly
# li.3: must pass.
why: li1 0.085 um from the right edge, exactly li.3 from its mirror image
edits:
  - {op: add, layer: li, rect: [0.9, 1.55, 1.295, 1.90]}
expect: pass
alone: clean
