# the library's row height one grid step (0.005 um) over the spec's
target: library
set: {template.height: 2.725}
expect: template.height
