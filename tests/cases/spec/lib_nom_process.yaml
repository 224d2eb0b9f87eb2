# tt nom_process 1 -> 1.1
target: lib:tt
replace: ['nom_process : 1;', 'nom_process : 1.1;']
expect: nom_process
