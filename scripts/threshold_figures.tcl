#!/usr/bin/env tclsh
# Latch thresholds referred to the latch input, follower included.
#
# Usage: tclsh scripts/threshold_figures.tcl DATA POS_FROM POS_TO NEG_FROM NEG_TO
#   DATA: wrdata table with time vin vout sample hitp hitn (relative to $SIGNOFF_DIR when set),
#   with its ngspice log, run.log, beside it
#   POS_*, NEG_*: the positive and the negative ramp, in seconds; "- -" for a latch that the
#   bench leaves out
# The trip point at the follower input is scaled by the follower gain measured on the same
# ramp, so an offset of the follower pair counts as it does in the receiver.

source [file join [file dirname [info script]] rxmeasure.tcl]

proc fail {message} {
    puts stderr "threshold_figures: $message"
    exit 1
}

if {[llength $argv] != 5} {
    fail "usage: threshold_figures.tcl DATA POS_FROM POS_TO NEG_FROM NEG_TO"
}
lassign $argv path pos_from pos_to neg_from neg_to
set measure_pos [expr {$pos_from ne "-" || $pos_to ne "-"}]
set measure_neg [expr {$neg_from ne "-" || $neg_to ne "-"}]
if {!$measure_pos && !$measure_neg} {
    fail "both ramps are left out"
}
foreach {value wanted} [list $pos_from $measure_pos $pos_to $measure_pos $neg_from $measure_neg $neg_to $measure_neg] {
    if {$wanted && ![string is double -strict $value]} {
        fail "'$value' is not a time"
    }
}
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
set vdd $env(SIGNOFF_VDD)
if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
    set path [file join $env(SIGNOFF_DIR) $path]
}

# gain between a quarter and three quarters of a ramp, 1 ns before a CLK edge
proc ramp_gain {times vin vout from to} {
    set period 25e-9
    set t1 [expr {(floor(($from + 0.25 * ($to - $from)) / $period) + 1) * $period - 1e-9}]
    set t2 [expr {(floor(($from + 0.75 * ($to - $from)) / $period) + 1) * $period - 1e-9}]
    set din [expr {[rxmeasure::value_at $times $vin $t2] - [rxmeasure::value_at $times $vin $t1]}]
    if {abs($din) < 1e-3} {
        error "the ramp moves by less than 1 mV between $t1 and $t2 s"
    }
    set dout [expr {[rxmeasure::value_at $times $vout $t2] - [rxmeasure::value_at $times $vout $t1]}]
    return [expr {$dout / $din}]
}

if {[catch {
    set table [rxmeasure::read_table $path]
    set times [rxmeasure::column $table time]
    set vin [rxmeasure::column $table vin]
    set vout [rxmeasure::column $table vout]
    set sample [rxmeasure::column $table sample]
    # the other ramp serves only a latch that is already high at the start of its own
    set back_pos [expr {$measure_neg ? [list $neg_from $neg_to] : [list "" ""]}]
    set back_neg [expr {$measure_pos ? [list $pos_from $pos_to] : [list "" ""]}]
    if {$measure_pos} {
        set gain_pos [ramp_gain $times $vin $vout $pos_from $pos_to]
        set trip_pos [rxmeasure::ramp_threshold $times $vin $sample \
            [rxmeasure::column $table hitp] $vdd $pos_from $pos_to {*}$back_pos]
    }
    if {$measure_neg} {
        set gain_neg [ramp_gain $times $vin $vout $neg_from $neg_to]
        set negated {}
        foreach value $vin {
            lappend negated [expr {-$value}]
        }
        set trip_neg [rxmeasure::ramp_threshold $times $negated $sample \
            [rxmeasure::column $table hitn] $vdd $neg_from $neg_to {*}$back_neg]
    }
    rxmeasure::check_log [file join [file dirname $path] run.log]
} message]} {
    fail $message
}

if {$measure_pos} {
    puts [format "gain_pos = %.4f" $gain_pos]
    puts [format "vth_pos_mv = %.2f" [expr {1e3 * $trip_pos * $gain_pos}]]
}
if {$measure_neg} {
    puts [format "gain_neg = %.4f" $gain_neg]
    puts [format "vth_neg_mv = %.2f" [expr {1e3 * $trip_neg * $gain_neg}]]
}
