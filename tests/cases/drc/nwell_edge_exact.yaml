# The nwell redrawn at exactly the template edge (1.305): must pass.
why: nwell edge at the template value
edits:
  - {op: remove, layer: nwell, rect: [-0.19, 1.305, 1.57, 2.91]}
  - {op: add, layer: nwell, rect: [-0.19, 1.305, 1.57, 2.91]}
expect: pass
