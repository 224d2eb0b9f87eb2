# ss corner reads our ff Liberty
target: config
replace: ['$(VIAFINGER_HD_LIB_SS)', '$(VIAFINGER_HD_LIB_FF)']
expect: 'corner_lib:ss'
