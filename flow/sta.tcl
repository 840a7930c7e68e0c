read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# the SPEF is read after the SDC, because a load set later is not annotated until it is read again
read_spef $::env(SPEF)
report_parasitic_annotation

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
