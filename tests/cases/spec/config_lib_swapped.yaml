# ss corner reads our ff Liberty
target: config
replace: ['$(VIAFINGER_REPO)/views/lib/viafinger_hd__ss_100C_1v60.lib', '$(VIAFINGER_REPO)/views/lib/viafinger_hd__ff_n40C_1v95.lib']
expect: 'corner_lib:ss'
