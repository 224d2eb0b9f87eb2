# the same point one unit down in its last printed digit
number: 143
last_digit: -1
