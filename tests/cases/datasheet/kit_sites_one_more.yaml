# the kit ha_1's site count one more than the report's (10 -> 11). Before ha_1 took its
# tenth site (pin access, issue 15) this case traded the two site counts (9 and 10); every
# cell now has its kit cell's width, so a trade changes nothing and the case sets the
# kit's count instead
cell: viafinger_hd__ha_1
edits:
  - {op: set, at: kit.sites.kit, value: "11"}
expect: fail
must_mention: "kit: no line"
