# ==================================================================
# antenna.tcl  Antenna check of the routed sequencer
# ==================================================================

foreach name {SEQ_ODB SEQ_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

read_db $::env(SEQ_ODB)
set nets [check_antennas -report_file $::env(SEQ_REPORT)]
puts "seqsta layout antenna_nets $nets"
