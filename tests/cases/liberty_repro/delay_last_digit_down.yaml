# the same point one unit down in its last printed digit
cell: viafinger_hd__fa_1
table: cell_rise
group: 0
point: [0, 0]
last_digit: -1
