define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB)
read_liberty -corner fast $env(FAST_LIB)
read_db $env(RESULTS_DIR)/6_final.odb
read_sdc $env(RESULTS_DIR)/6_final.sdc
read_spef $env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "slack $check $corner"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3
    }
}
