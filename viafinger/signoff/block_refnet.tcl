# Reference netlist for block LVS: a Verilog with power pins, written from 6_final.def.
# In: env VF_LEFS (tech LEF first), VF_DEF, VF_OUT.
foreach lef $::env(VF_LEFS) {
    read_lef $lef
}
read_def $::env(VF_DEF)
write_verilog -include_pwr_gnd $::env(VF_OUT)
exit
