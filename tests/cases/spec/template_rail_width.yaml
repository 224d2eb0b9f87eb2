# rail width 0.48 -> 0.49
target: template
set: {rail_width: 0.49}
expect: rails.width
