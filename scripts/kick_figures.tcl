#!/usr/bin/env tclsh
# Usage: tclsh scripts/kick_figures.tcl DATA FROM TO QUIET_FROM QUIET_TO

source [file join [file dirname [info script]] rxmeasure.tcl]

proc fail {message} {
    puts stderr "kick_figures: $message"
    exit 1
}

if {[llength $argv] != 5} {
    fail "usage: kick_figures.tcl DATA FROM TO QUIET_FROM QUIET_TO"
}
lassign $argv data_path from to quiet_from quiet_to
foreach value [lrange $argv 1 end] {
    if {![string is double -strict $value]} {
        fail "'$value' is not a time"
    }
}
if {$to <= $from || $quiet_to <= $quiet_from} {
    fail "empty window"
}
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set vdd $env(SIGNOFF_VDD)
if {[file pathtype $data_path] eq "relative"} {
    set data_path [file join $env(SIGNOFF_DIR) $data_path]
}

proc mv {volts} { return [format %.1f [expr {$volts * 1e3}]] }
proc ns {seconds} { return [format %.2f [expr {$seconds * 1e9}]] }
proc v {volts} { return [format %.3f $volts] }

if {[catch {
    rxmeasure::check_log [file join $env(SIGNOFF_DIR) run.log]
    set table [rxmeasure::read_table $data_path]
    set times [rxmeasure::column $table time]
    set sample [rxmeasure::column $table sample]
    if {[lindex $times end] < $to} {
        error "$data_path ends at [lindex $times end] s, before $to s"
    }

    # follower common mode, every evaluation
    set evaluations [rxmeasure::kick_common_mode $times [rxmeasure::column $table outp] \
        [rxmeasure::column $table outn] $sample [rxmeasure::column $table decp] \
        [rxmeasure::column $table decn] $vdd $from $to]
    set rest [rxmeasure::pick $evaluations rest]
    set low [rxmeasure::pick $evaluations low]
    set decision [rxmeasure::pick $evaluations decision]
    set kicks {}
    foreach r $rest l $low {
        lappend kicks [expr {$r - $l}]
    }
    set lines {}
    lappend lines "evaluations = [llength $evaluations]"
    lappend lines "cm_rest_v = [v [rxmeasure::median $rest]]"
    lappend lines "cm_decision_min_v = [v [rxmeasure::least $decision]]"
    lappend lines "cm_decision_typ_v = [v [rxmeasure::median $decision]]"
    lappend lines "cm_low_min_v = [v [rxmeasure::least $low]]"
    lappend lines "cm_kick_max_mv = [mv [rxmeasure::worst $kicks]]"
    lappend lines "cm_kick_typ_mv = [mv [rxmeasure::median $kicks]]"
    set decide [rxmeasure::pick $evaluations decide]
    lappend lines "decide_max_ns = [ns [rxmeasure::worst $decide]]"
    lappend lines "decide_typ_ns = [ns [rxmeasure::median $decide]]"

    # taps, idle bus only
    foreach name {taph tapl} {
        set periods [rxmeasure::tap_kick $times [rxmeasure::column $table $name] $sample $vdd \
            $quiet_from $quiet_to]
        set dips [rxmeasure::pick $periods dip]
        set recoveries [rxmeasure::pick $periods recovery]
        set unrecovered 0
        foreach flag [rxmeasure::pick $periods recovered] {
            incr unrecovered [expr {!$flag}]
        }
        lappend lines "${name}_periods = [llength $periods]"
        lappend lines "${name}_dip_max_mv = [mv [rxmeasure::worst $dips]]"
        lappend lines "${name}_dip_typ_mv = [mv [rxmeasure::median $dips]]"
        lappend lines "${name}_recovery_max_ns = [ns [rxmeasure::worst $recoveries]]"
        lappend lines "${name}_recovery_typ_ns = [ns [rxmeasure::median $recoveries]]"
        lappend lines "${name}_unrecovered = $unrecovered"
    }
} message]} {
    fail $message
}
puts [join $lines "\n"]
