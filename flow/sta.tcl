# ==================================================================
# sta.tcl  Routed sequencer timing at one corner
# ==================================================================

foreach name {SEQ_CORNER SEQ_LIBERTY SEQ_ODB SEQ_SPEF SEQ_SDC SEQ_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

proc figure {key value} {
    puts "seqsta $::env(SEQ_CORNER) $key $value"
}

# Each path end as its check, whether it ends at a register, and its
# slack in ns. The timer frees the path ends at its next search, so
# they are read at once.
proc ends_of {args} {
    set rows {}
    foreach end [find_timing_paths {*}$args -group_path_count 100000 -endpoint_path_count 1] {
        set slack [get_property $end slack]
        if {![string is double -strict $slack]} {
            error "unreadable slack '$slack' at [get_full_name [get_property $end endpoint]]"
        }
        lappend rows [list [$end check_role] [$end is_check] $slack]
    }
    return $rows
}

# Count and worst slack of the rows whose check matches
proc summary {rows {role *} {register *}} {
    set count 0
    set worst none
    foreach row $rows {
        lassign $row check is_register slack
        if {![string match $role $check] || ![string match $register $is_register]} {
            continue
        }
        incr count
        if {$worst eq "none" || $slack < $worst} {
            set worst $slack
        }
    }
    return [list $count $worst]
}

# ------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------

read_liberty $::env(SEQ_LIBERTY)
read_db      $::env(SEQ_ODB)
read_sdc     $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SEQ_SPEF)

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------
# Slack by check
# ------------------------------------------------------------------

set late  [ends_of -path_delay max]
set early [ends_of -path_delay min]

# Register checks between the two edges, the half-period paths
set clock [get_clocks clk]
set half_late  {}
set half_early {}
foreach {from to} {-rise_from -fall_to -fall_from -rise_to} {
    lappend half_late  {*}[ends_of -path_delay max $from $clock $to $clock]
    lappend half_early {*}[ends_of -path_delay min $from $clock $to $clock]
}

foreach {key rows role register} [list \
        setup      $late       *        * \
        hold       $early      *        * \
        half_setup $half_late  *        1 \
        half_hold  $half_early *        1 \
        recovery   $late       recovery * \
        removal    $early      removal  *] {
    lassign [summary $rows $role $register] count worst
    figure ${key}_paths $count
    figure ${key}_ns    $worst
}

# ------------------------------------------------------------------
# Reports for the reader
# ------------------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} > $::env(SEQ_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} >> $::env(SEQ_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(SEQ_REPORT)

# ------------------------------------------------------------------
# Slew, capacitance and fanout
# ------------------------------------------------------------------

# The fanout count crashes the timer in a session that has not yet
# reported fanout, so it follows report_check_types.
figure slew_violations   [sta::max_slew_violation_count]
figure cap_violations    [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]

figure done 1
