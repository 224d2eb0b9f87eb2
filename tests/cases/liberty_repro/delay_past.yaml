# the same point moved by 1.1 x REPRO_REL: fails
number: 143
by_rel: 1.1
fails: true
