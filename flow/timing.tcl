# gelcol routed timing

# Read both corners and the routed block
define_corners slow fast
read_liberty -corner slow $::env(GELCOL_SLOW_LIB)
read_liberty -corner fast $::env(GELCOL_FAST_LIB)
read_db $::env(GELCOL_RESULTS)/6_final.odb
read_sdc $::env(GELCOL_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    read_spef -corner $corner $::env(GELCOL_RESULTS)/6_final.spef
}

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst path of each group
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "== $check $corner"
        report_checks -path_delay $delay -corner $corner -group_path_count 1 -digits 3
    }
}
puts "== end"
