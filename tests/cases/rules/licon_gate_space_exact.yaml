# licon.gate_space override 0.05 (PDKMaster: 0.055): the inverter as drawn has its
# drain contacts exactly 0.05 um from the gate. Magic must accept it.
rule: licon.gate_space
value: 0.05
expect: pass
