# The nwell bottom edge 0.005 um up (1.310 instead of the template's 1.305), in the
# abutment context: the pfet diffusion loses 0.005 of its 0.18 nwell enclosure.
why: nwell edge 0.005 um off
edits:
  - {op: remove, layer: nwell, rect: [-0.19, 1.305, 1.57, 2.91]}
  - {op: add, layer: nwell, rect: [-0.19, 1.31, 1.57, 2.91]}
expect: fail
magic_rule: "diff/tap.8"
# The KLayout deck has no nwell-enclosure-of-pdiff rule that fires here (FACTS: it
# misses some FEOL rules); Magic, the primary deck, must catch it.
klayout_rule: null
