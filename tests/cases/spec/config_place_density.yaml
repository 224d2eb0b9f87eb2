# place density 0.60 -> 0.61
target: config
replace: ['PLACE_DENSITY = 0.60', 'PLACE_DENSITY = 0.61']
expect: place_density
