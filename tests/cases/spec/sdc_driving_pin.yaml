# driving pin Y -> A
target: sdc
replace: ['-pin Y ', '-pin A ']
expect: driving_cell
