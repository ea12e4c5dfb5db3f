# Routed decimator timing at one corner

foreach library $::env(TIMING_LIBERTY) {
    read_liberty $library
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Constraints with the built tree; the SDC holds the 5% derates
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# Read the parasitics again, because a load that the SDC sets after them is timed wrongly until then.
read_spef $::env(TIMING_SPEF)

# Report the worst path of each group
report_checks -path_delay $::env(TIMING_CHECK) -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3
