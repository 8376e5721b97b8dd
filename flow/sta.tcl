# ----------------------------------------------------------------------
# sta.tcl  routed chuq_ctrl timed at one corner
# ----------------------------------------------------------------------

foreach name {CHUQ_LIB CHUQ_ODB CHUQ_SPEF CHUQ_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "chuq_fail $name does not name a readable file"
        exit 1
    }
}

read_liberty $::env(CHUQ_LIB)
read_db      $::env(CHUQ_ODB)
read_sdc     $::env(CHUQ_SDC)
read_spef    $::env(CHUQ_SPEF)

report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}

# Timed outputs
set timed 0
foreach port [all_outputs] {
    set max_paths [find_timing_paths -to $port -path_delay max]
    set min_paths [find_timing_paths -to $port -path_delay min]
    if {[llength $max_paths] > 0 && [llength $min_paths] > 0} {
        incr timed
    }
}

# Unrouted signal nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}

puts "chuq_outputs [llength [all_outputs]]"
puts "chuq_timed $timed"
puts "chuq_setup_ns [format %.4f [sta::worst_slack -max]]"
puts "chuq_hold_ns [format %.4f [sta::worst_slack -min]]"
puts "chuq_unrouted $unrouted"
