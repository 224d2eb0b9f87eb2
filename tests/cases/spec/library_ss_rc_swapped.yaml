# the ss corner given the min (ff) OpenRCX rules: swapped corner-RC pair
target: library
set: {corners.ss.block_rc: rules.openrcx.sky130A.min.calibre}
expect: corners.ss.block_rc
