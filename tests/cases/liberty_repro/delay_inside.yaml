# fa_1's first cell_rise point (number 143 of the tt Liberty) moved by 0.9 x REPRO_REL: simulator noise, passes
number: 143
by_rel: 0.9
fails: false
