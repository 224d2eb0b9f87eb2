# The abutment array of every registered cell as generated: every instance on its place,
# Magic drc(full) and the kit's KLayout deck find nothing.
why: the array as generated
expect: pass
