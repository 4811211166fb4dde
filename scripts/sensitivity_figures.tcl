#!/usr/bin/env tclsh
# Threshold shift of the positive latch for a gate offset on one device at a time.
#
# Usage: tclsh scripts/sensitivity_figures.tcl FROM TO
#   FROM, TO: the ramp, in seconds
# Reads sens_nominal and one sens_LABEL table per device (time vin vout sample hitp) in
# $SIGNOFF_DIR, and prints vth_nominal_mv and shift_LABEL_mv, referred to the latch input with
# the follower gain of the nominal run. The ngspice log, run.log in the same folder, must not
# show a node that does not exist.

source [file join [file dirname [info script]] rxmeasure.tcl]

proc fail {message} {
    puts stderr "sensitivity_figures: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: sensitivity_figures.tcl FROM TO"
}
lassign $argv from to
foreach value $argv {
    if {![string is double -strict $value]} {
        fail "'$value' is not a time"
    }
}
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
set vdd $env(SIGNOFF_VDD)
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

proc trip {path from to vdd} {
    set table [rxmeasure::read_table $path]
    set times [rxmeasure::column $table time]
    set vin [rxmeasure::column $table vin]
    set trip [rxmeasure::ramp_threshold $times $vin [rxmeasure::column $table sample] \
        [rxmeasure::column $table hitp] $vdd $from $to]
    return [list $times $vin [rxmeasure::column $table vout] $trip]
}

if {[catch {
    set nominal [file join $folder sens_nominal]
    if {![file exists $nominal]} {
        error "no nominal run ($nominal)"
    }
    lassign [trip $nominal $from $to $vdd] times vin vout trip_nominal

    # follower gain over the middle half of the ramp
    set t1 [expr {$from + 0.25 * ($to - $from)}]
    set t2 [expr {$from + 0.75 * ($to - $from)}]
    set din [expr {[rxmeasure::value_at $times $vin $t2] - [rxmeasure::value_at $times $vin $t1]}]
    if {abs($din) < 1e-3} {
        error "the ramp moves by less than 1 mV"
    }
    set gain [expr {([rxmeasure::value_at $times $vout $t2] - [rxmeasure::value_at $times $vout $t1]) / $din}]

    set shifts {}
    foreach path [lsort [glob -nocomplain -directory $folder sens_*]] {
        set label [string range [file tail $path] 5 end]
        if {$label eq "nominal"} {
            continue
        }
        set trip_label [lindex [trip $path $from $to $vdd] 3]
        lappend shifts $label [expr {1e3 * $gain * ($trip_label - $trip_nominal)}]
    }
    if {[llength $shifts] == 0} {
        error "no device runs beside the nominal one"
    }
    rxmeasure::check_log [file join $folder run.log]
} message]} {
    fail $message
}

puts [format "gain = %.4f" $gain]
puts [format "vth_nominal_mv = %.2f" [expr {1e3 * $gain * $trip_nominal}]]
foreach {label shift} $shifts {
    puts [format "shift_%s_mv = %.2f" $label $shift]
}
