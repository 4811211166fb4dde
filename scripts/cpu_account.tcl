#!/usr/bin/env tclsh
# CPU account of ngspice runs from their rusage lines.
#
# Usage: tclsh scripts/cpu_account.tcl [LABEL=]RUNS ...
#   RUNS: a folder searched for run folders (one run.log and one .dat table each), for example
#         build/signoff/aparx/spec after a sign-off run; with LABEL=, every run under it counts
#         as the bench LABEL (faults=build/signoff/aparx/faults)
# Prints one line per bench and corner (mismatch samples of a corner together), then each
# bench's CPU minutes against its line in the sign-off budget, and the total.

namespace eval cpu {
    # ngspice CPU minutes of each bench in a whole sign-off run, eight runs sharing the cores
    variable lines [dict create prbs 28 cmtone 14 prbs5m 12 pattern8 84 threshold 60 faults 30]
    variable total_line 228
}

proc cpu::fail {message} {
    puts stderr "cpu_account: $message"
    exit 1
}

proc cpu::read_file {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# {iterations cpu_seconds} from the rusage lines of one ngspice log
proc cpu::usage {log} {
    set text [read_file $log]
    set result {}
    foreach {label key} {{Transient iterations} iterations {Total analysis time \(seconds\)} seconds} {
        if {![regexp -line "^$label = (\\S+)\\s*$" $text -> value]} {
            error "$log has no '[string map {\\ {}} $label]' line"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "$log: '$value' is not a count or a time"
        }
        lappend result $value
    }
    return $result
}

# simulated time of a run: the last time of its table, in seconds
proc cpu::simulated {folder} {
    set tables [glob -nocomplain -directory $folder *.dat]
    if {[llength $tables] != 1} {
        error "$folder holds [llength $tables] .dat tables, not one"
    }
    set last ""
    foreach line [split [read_file [lindex $tables 0]] \n] {
        set first [lindex $line 0]
        if {[string is double -strict $first]} {
            set last $first
        }
    }
    if {$last eq "" || $last <= 0} {
        error "[lindex $tables 0] has no time column"
    }
    return $last
}

proc cpu::run_folders {root} {
    set found {}
    foreach entry [lsort [glob -nocomplain -directory $root *]] {
        if {![file isdirectory $entry]} {
            continue
        }
        # a sign-off log beside a folder of runs (faults) is not a run
        if {[file exists [file join $entry run.log]] && [llength [glob -nocomplain -directory $entry *.dat]] > 0} {
            lappend found $entry
        } else {
            lappend found {*}[run_folders $entry]
        }
    }
    return $found
}

proc cpu::account {roots} {
    set groups [dict create]
    foreach argument $roots {
        set label ""
        set root $argument
        regexp {^([a-z0-9_]+)=(.+)$} $argument -> label root
        if {![file isdirectory $root]} {
            error "no folder $root"
        }
        set folders [run_folders $root]
        if {[llength $folders] == 0} {
            error "no run folder under $root"
        }
        foreach folder $folders {
            set groups [add_run $groups $folder $label]
        }
    }
    return $groups
}

proc cpu::add_run {groups folder label} {
    lassign [usage [file join $folder run.log]] iterations seconds
    set simulated [simulated $folder]
    regsub {_sample_[0-9]+$} [file tail $folder] {} corner
    set bench [expr {$label eq "" ? [file tail [file dirname $folder]] : $label}]
    set key [list $bench $corner]
    if {![dict exists $groups $key]} {
        dict set groups $key {0 0 0.0 0.0}
    }
    lassign [dict get $groups $key] runs total_iterations total_seconds total_simulated
    dict set groups $key [list [expr {$runs + 1}] [expr {$total_iterations + $iterations}] \
        [expr {$total_seconds + $seconds}] [expr {$total_simulated + $simulated}]]
    return $groups
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        cpu::fail "usage: cpu_account.tcl \[LABEL=\]RUNS ..."
    }
    if {[catch {cpu::account $argv} groups]} {
        cpu::fail $groups
    }
    puts [format "%-10s %-8s %5s %9s %12s %10s %12s %12s %10s" bench corner runs sim_us \
        iterations/us cpu_s cpu_s/us iterations/run cpu_s/run]
    set minutes [dict create]
    dict for {key value} $groups {
        lassign $key bench corner
        lassign $value runs iterations seconds simulated
        set us [expr {$simulated * 1e6}]
        puts [format "%-10s %-8s %5d %9.2f %12.0f %10.1f %12.2f %12.0f %10.1f" $bench $corner \
            $runs $us [expr {$iterations / $us}] $seconds [expr {$seconds / $us}] \
            [expr {double($iterations) / $runs}] [expr {$seconds / $runs}]]
        if {![dict exists $minutes $bench]} {
            dict set minutes $bench 0.0
        }
        dict set minutes $bench [expr {[dict get $minutes $bench] + $seconds / 60.0}]
    }

    # each bench against its line
    puts ""
    puts [format "%-10s %9s %9s  %s" bench cpu_min line_min status]
    set all 0.0
    set unbudgeted {}
    dict for {bench used} $minutes {
        if {![dict exists $cpu::lines $bench]} {
            lappend unbudgeted $bench
            continue
        }
        set line [dict get $cpu::lines $bench]
        puts [format "%-10s %9.1f %9d  %s" $bench $used $line [expr {$used <= $line ? "inside" : "over"}]]
        set all [expr {$all + $used}]
    }
    puts [format "%-10s %9.1f %9d  %s" total $all $cpu::total_line \
        [expr {$all <= $cpu::total_line ? "inside" : "over"}]]
    puts [format "ngspice CPU, all runs: %.1f minutes" $all]
    if {[llength $unbudgeted] > 0} {
        cpu::fail "no line in the budget for [join $unbudgeted {, }]"
    }
}
