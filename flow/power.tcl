# bh_seq power at tt while converting, from the logic bench's activity

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(TYPICAL_LIB)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Annotate the activity of the bench's CONVERT stretch
read_vcd -scope bh_seq_bench/dut $::env(ACTIVITY)

# Report the total in uW
proc total_power {} {
    array set keys {}
    return [lindex [sta::design_power [sta::parse_scene keys]] 3]
}

report_power -digits 6
puts "seq_power_uw = [format %.3f [expr {[total_power] * 1e6}]]"
