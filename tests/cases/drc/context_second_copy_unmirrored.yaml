# The context with our second copy placed unmirrored (R0 in row 0, M0 in the flipped
# row): the context check must reject it, naming the orientation.  A context that only
# counts instance names passes this one.
why: second copy of the cell not mirrored
context: {mirror_second: false}
expect: fail
context_error: "orientation"
