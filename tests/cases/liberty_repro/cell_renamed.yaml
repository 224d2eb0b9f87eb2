# a line that is not a number: inv_1 renamed inv_2 fails whatever the numbers
replace: ['cell ("viafinger_hd__inv_1")', 'cell ("viafinger_hd__inv_2")']

