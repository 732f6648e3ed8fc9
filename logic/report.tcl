# =============================================================================
# report.tcl    routed trim register at one Liberty corner
# =============================================================================

set corner  $::env(LOGIC_CORNER)
set results $::env(LOGIC_RESULTS)

# ---- design and parasitics --------------------------------------------------
# Estimated parasitics would time a layout that was never extracted, so a
# missing SPEF stops the report.
read_liberty $::env(LOGIC_LIB)
read_db $results/6_final.odb
if {![file exists $results/6_final.spef]} {
    error "no SPEF in $results: the flow did not extract the routed layout"
}
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(LOGIC_SDC)

puts "==== units"
report_units

# ---- slack ------------------------------------------------------------------
if {$corner in {slow fast}} {
    puts "==== setup"
    report_worst_slack -max -digits 3
    puts "==== hold"
    report_worst_slack -min -digits 3
}

# ---- antennas and power at tt -----------------------------------------------
if {$corner eq "typical"} {
    puts "==== antenna"
    check_antennas

    puts "==== leakage"
    report_power -digits 4

    # The energy is that of one load pulse with code and rst_n held, so only the
    # clock tree and the registers' clock pins switch. A load that changes the
    # code adds the charge of each trim_n line that moves.
    puts "==== load clock"
    report_clock_properties load
    puts "==== load energy"
    set_power_activity -input_ports [get_ports {code[*] rst_n}] -activity 0
    report_power -digits 4
}
