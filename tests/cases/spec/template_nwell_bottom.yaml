# nwell bottom 1.305 -> 1.31
target: template
set: {nwell.bottom: 1.31}
expect: nwell
