# licon.gate_space override 0.05 (PDKMaster: 0.055): the inverter as drawn has its nfet
# and pfet source and drain contacts exactly 0.05 um from the gate (gate 0.615..0.765,
# contacts end at 0.565 and start at 0.815). Magic must accept it.
rule: licon.gate_space
value: 0.05
expect: pass
