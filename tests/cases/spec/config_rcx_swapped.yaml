# ss corner given the min (ff) OpenRCX rules
target: config
replace: ['SS_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.max.calibre', 'SS_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.min.calibre']
expect: 'corner_rcx:ss'
