# fa_1's datasheet as drawn: every figure as its source prints it
expect: pass
