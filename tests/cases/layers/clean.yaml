# The inverter as drawn: passes.
expect: pass
