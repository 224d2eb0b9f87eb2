# netgen LVS: extracted layout against the power-pin reference Verilog of the
# routed block plus the kit spice and our CDL. Verdict from the -json output.
# In: env VF_LAYOUT, VF_REF_V, VF_KIT_SPICE, VF_CDL (space-separated), VF_TOP,
#     VF_SETUP, VF_OUT.
set top $::env(VF_TOP)
set c1 [readnet spice $::env(VF_LAYOUT)]
set c2 [readnet spice $::env(VF_KIT_SPICE)]
foreach cdl $::env(VF_CDL) {
    readnet spice $cdl $c2
}
readnet verilog $::env(VF_REF_V) $c2
lvs "$c1 $top" "$c2 $top" $::env(VF_SETUP) $::env(VF_OUT) -json
quit
