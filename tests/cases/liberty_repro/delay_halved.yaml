# the same point halved (0.5 = 250 x REPRO_REL): fails
number: 143
by_rel: -250
fails: true
