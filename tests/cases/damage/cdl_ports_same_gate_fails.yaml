# A port "traded" with itself changes nothing; the LVS gate stubbed to fail: NOT APPLIED.
damage: cdl_ports
cell: viafinger_hd__xor2_1
pair: [A, A]
gate: mismatch
expect: not_applied
