# inv_1's nearest facing li1 shapes drawn exactly li.space apart (tech.rules()): neither
# deck may flag the copy in its tapped context.
damage: spacing
cell: viafinger_hd__inv_1
layer: li
by: 0.0
expect: clean
