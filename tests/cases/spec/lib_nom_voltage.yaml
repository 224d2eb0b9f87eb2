# ss nom_voltage 1.60 -> 1.65 V
target: lib:ss
replace: ['nom_voltage : 1.6;', 'nom_voltage : 1.65;']
expect: nom_voltage
