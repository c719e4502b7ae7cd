# Worst slack of the routed sequencer at one corner, with 5% derates
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(RESULTS_DIR)
set liberty [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $::env(STA_CORNER)]

read_liberty $platform/lib/$liberty
read_db $results/6_final.odb
read_sdc $::env(MAJPDAC_ROOT)/flow/majpdac_seq.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
