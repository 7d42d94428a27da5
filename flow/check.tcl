# bh_seq slack, antennas and cells after routing

read_db $::env(RESULTS)/6_final.odb
define_corners slow cold fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner cold $::env(COLD_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Apply the derate again in case the written SDC lost it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst slack of each corner
foreach corner {slow cold fast} {
    puts "setup_slack_$corner = [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts "hold_slack_$corner = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
report_checks -path_delay max -scenes slow -digits 3
report_checks -path_delay max -scenes cold -digits 3
report_checks -path_delay max -scenes cold -to [get_ports trk_en] -digits 3
report_checks -path_delay min -scenes fast -digits 3

# Count antenna violations on the routed nets
puts "antenna_nets = [check_antennas]"

# Count the logic cells, flip-flops and clock gates
set cells 0
set flops 0
set gates 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[regexp {__(fill|decap|tapvpwrvgnd|diode)} $master]} {
        continue
    }
    incr cells
    if {[regexp {__(e|s)?df} $master]} {
        incr flops
    }
    if {[regexp {__dlclkp} $master]} {
        incr gates
    }
}
puts "cells = $cells"
puts "flip_flops = $flops"
puts "clock_gates = $gates"
