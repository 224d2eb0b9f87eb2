# Magic extraction of one top cell read from GDS to a SPICE subcircuit.
# Set before sourcing: gds_file, top_cell, out_dir, out_file, mode (lvs | sim), style (sim only).
# lvs: no C, no coupling (FACTS: 25x faster); sim: the corner's extract style, C only
# (no extresist), every capacitor kept (cthresh 0).
gds read $gds_file
if {[lsearch -exact [cellname list allcells] $top_cell] < 0} {
    puts stderr "VIAFINGER_ERROR: cell $top_cell not found in $gds_file"
    exit 3
}
load $top_cell
# FACTS: extract path / ext2spice -p do not redirect here: work inside out_dir
cd $out_dir
if {$mode eq "lvs"} {
    extract do local
    extract no capacitance
    extract no coupling
    extract all
    ext2spice lvs
} else {
    extract style $style
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
}
ext2spice -o $out_file
quit -noprompt
