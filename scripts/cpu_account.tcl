#!/usr/bin/env tclsh
# CPU account of ngspice runs from their rusage lines.
#
# Usage: tclsh scripts/cpu_account.tcl RUNS
#   RUNS: a folder searched for run folders (one run.log and one .dat table each), for example
#         build/signoff/aparx/spec after a sign-off run
# Prints one line per bench and corner (mismatch samples of a corner together) and a total.

namespace eval cpu {
    # budget per simulated microsecond on an idle core: {iterations cpu_seconds}
    # Benches of rx_core with the bias and clock generator get half of the whole receiver's.
    variable budget [dict create threshold {6000 10} receiver {12000 20}]
}

proc cpu::budget_of {bench} {
    variable budget
    if {[dict exists $budget $bench]} {
        return [dict get $budget $bench]
    }
    return [dict get $budget receiver]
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
        if {[file exists [file join $entry run.log]]} {
            lappend found $entry
        } else {
            lappend found {*}[run_folders $entry]
        }
    }
    return $found
}

proc cpu::account {root} {
    if {![file isdirectory $root]} {
        error "no folder $root"
    }
    set folders [run_folders $root]
    if {[llength $folders] == 0} {
        error "no run folder under $root"
    }
    set groups [dict create]
    foreach folder $folders {
        lassign [usage [file join $folder run.log]] iterations seconds
        set simulated [simulated $folder]
        regsub {_sample_[0-9]+$} [file tail $folder] {} corner
        set key [list [file tail [file dirname $folder]] $corner]
        if {![dict exists $groups $key]} {
            dict set groups $key {0 0 0.0 0.0}
        }
        lassign [dict get $groups $key] runs total_iterations total_seconds total_simulated
        dict set groups $key [list [expr {$runs + 1}] [expr {$total_iterations + $iterations}] \
            [expr {$total_seconds + $seconds}] [expr {$total_simulated + $simulated}]]
    }
    return $groups
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        cpu::fail "usage: cpu_account.tcl RUNS"
    }
    if {[catch {cpu::account [lindex $argv 0]} groups]} {
        cpu::fail $groups
    }
    puts [format "%-10s %-8s %5s %9s %12s %10s %12s %12s %10s %14s" bench corner runs sim_us \
        iterations/us cpu_s cpu_s/us iterations/run cpu_s/run budget/us]
    set all_seconds 0.0
    dict for {key value} $groups {
        lassign $key bench corner
        lassign $value runs iterations seconds simulated
        set us [expr {$simulated * 1e6}]
        lassign [cpu::budget_of $bench] budget_iterations budget_seconds
        puts [format "%-10s %-8s %5d %9.2f %12.0f %10.1f %12.2f %12.0f %10.1f %14s" $bench $corner \
            $runs $us [expr {$iterations / $us}] $seconds [expr {$seconds / $us}] \
            [expr {double($iterations) / $runs}] [expr {$seconds / $runs}] \
            "$budget_iterations/$budget_seconds"]
        set all_seconds [expr {$all_seconds + $seconds}]
    }
    puts [format "ngspice CPU, all runs: %.1f minutes" [expr {$all_seconds / 60.0}]]
}
