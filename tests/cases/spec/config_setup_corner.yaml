# setup sign-off at tt instead of ss
target: config
replace: ['SETUP_CORNER   = ss', 'SETUP_CORNER   = tt']
expect: setup_corner
