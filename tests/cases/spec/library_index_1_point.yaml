# one index_1 input transition one printed digit off
target: library
set: {liberty.index_1_input_transition: [0.01, 0.0230506, 0.0531329, 0.1224746, 0.2823108, 0.6507428, 1.5]}
expect: liberty.index_1_input_transition
