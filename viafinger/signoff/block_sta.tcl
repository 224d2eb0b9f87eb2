# Sign-off STA of a routed block: every corner with its own Liberty and its own
# OpenRCX rules file (the flow's final report extracts one corner only).
# In: env VF_ODB, VF_SDC, VF_CORNERS (e.g. "ss ff tt"), VF_<C>_LIBS, VF_<C>_RCX,
#     VF_DIR (spef folder), VF_OUT (JSON: per corner setup/hold worst slack, limit
#     violations, total power in W with OpenSTA's default activities at the SDC's clock
#     and its parts, the Total row of report_power: power_internal, power_switching,
#     power_leakage).
set corners $::env(VF_CORNERS)
read_db $::env(VF_ODB)
define_corners {*}$corners
foreach c $corners {
    foreach lib $::env(VF_[string toupper $c]_LIBS) {
        read_liberty -corner $c $lib
    }
}
read_sdc $::env(VF_SDC)
set_propagated_clock [all_clocks]

foreach c $corners {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(VF_[string toupper $c]_RCX)
    write_spef $::env(VF_DIR)/$c.spef
}
foreach c $corners {
    read_spef -corner $c $::env(VF_DIR)/$c.spef
}

# Worst slack (min over path groups) and limit violations per corner.
# (with_output_to_variable evaluates its body inside its own proc: no $c there.)
set out [open $::env(VF_OUT) w]
puts $out "\{\"corners\": \{"
set first 1
foreach c $corners {
    set row {}
    foreach {key minmax} {setup max hold min} {
        sta::redirect_string_begin
        report_checks -path_delay $minmax -scenes $c -format slack_only -digits 4
        set txt [sta::redirect_string_end]
        set worst {}
        foreach {all v} [regexp -all -inline -line {^\S+\s+(-?[0-9.]+)\s*$} $txt] {
            if {$worst eq {} || $v < $worst} { set worst $v }
        }
        if {$worst eq {}} { error "no $key slack at $c in: $txt" }
        lappend row "\"$key\": $worst"
    }
    foreach {key check} {slew_violations max_slew cap_violations max_capacitance fanout_violations max_fanout} {
        sta::redirect_string_begin
        report_check_types -$check -violators -scenes $c
        set txt [sta::redirect_string_end]
        lappend row "\"$key\": [regexp -all {VIOLATED} $txt]"
    }
    # report_power's Total row: Internal, Switching, Leakage, Total (W), then its share
    sta::redirect_string_begin
    report_power -corner $c -digits 8
    set txt [sta::redirect_string_end]
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $txt -> internal switching leakage total]} {
        error "no total power at $c in: $txt"
    }
    foreach {part v} [list internal $internal switching $switching leakage $leakage total $total] {
        if {![string is double -strict $v]} {
            error "power at $c: the Total row's $part '$v' is not a number in: $txt"
        }
    }
    lappend row "\"power\": $total" "\"power_internal\": $internal" \
        "\"power_switching\": $switching" "\"power_leakage\": $leakage"
    if {!$first} { puts $out "," }
    set first 0
    puts -nonewline $out "  \"$c\": \{[join $row {, }]\}"
}
puts $out "\n\}\}"
close $out
foreach c $corners {
    puts "=== corner $c"
    report_checks -path_delay max -scenes $c -format full_clock_expanded -digits 3
    report_checks -path_delay min -scenes $c -format full_clock_expanded -digits 3
}
