# template height 2.72 -> 2.73
target: template
set: {height: 2.73}
expect: height
