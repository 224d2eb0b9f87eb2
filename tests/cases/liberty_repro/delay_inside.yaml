# fa_1's first cell_rise point moved by 0.9 x REPRO_REL: simulator noise, passes
number: 137
by_rel: 0.9
fails: false
