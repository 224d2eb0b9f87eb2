# netgen setup for viafinger: the kit's sky130A setup, then W and L
# tolerances tightened from 1 % to 0.1 % for the FETs we draw, so that one
# 0.005 um grid step of W or L is a property error (1 % lets 0.005 on 0.65 pass).
source $::env(VIAFINGER_KIT_NETGEN_SETUP)
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt
             sky130_fd_pr__special_nfet_01v8 sky130_fd_pr__special_pfet_01v8_hvt
             sky130_fd_pr__pfet_01v8} {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $dev] >= 0} {
            property "-circuit$c $dev" tolerance {l 0.001} {w 0.001}
        }
    }
}
