# fa_1's first cell_rise point (number 143 of the tt Liberty) one unit up in its last printed digit
number: 143
last_digit: 1
