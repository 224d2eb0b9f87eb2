# default_max_transition at 1.51 (spec 1.5)
target: library
set: {liberty.default_max_transition: 1.51}
expect: liberty.default_max_transition
