# The same W change taken just inside netgen's tolerance (x 1.0009: 2|a-b|/(a+b) 0.0900 % of
# 0.1 %): LVS matches, so the "damage" is not caught (the other side of the limit).
damage: cdl_w
cell: viafinger_hd__fa_1
change: 0.0009
expect: not_caught
