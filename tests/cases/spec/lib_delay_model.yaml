# delay model table_lookup -> polynomial
target: lib:ff
replace: ['delay_model : "table_lookup";', 'delay_model : "polynomial";']
expect: delay_model
