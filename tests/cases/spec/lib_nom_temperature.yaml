# ff nom_temperature -40 -> -39 C
target: lib:ff
replace: ['nom_temperature : -40;', 'nom_temperature : -39;']
expect: nom_temperature
