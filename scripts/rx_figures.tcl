#!/usr/bin/env tclsh
# Figures of a receiver run on the bench bus.
#
# Usage: tclsh scripts/rx_figures.tcl PATTERN.txt FIGURES DATA [DATA ...]
#   FIGURES: comma-separated from bit_errors, delay, power, error_free, hit_setup, start_hits
#   DATA: ngspice wrdata tables (time vbus rxd ...), relative to $SIGNOFF_DIR when set;
#         bit errors add up over all tables, delay and bus checks use every table
# The supply VDD12 comes from $SIGNOFF_VDD. Each table's ngspice log, run.log beside it, must
# not show a node that does not exist.

source [file join [file dirname [info script]] rxmeasure.tcl]

proc fail {message} {
    puts stderr "rx_figures: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: rx_figures.tcl PATTERN.txt FIGURES DATA \[DATA ...\]"
}
lassign $argv pattern_path figure_list
set data_paths [lrange $argv 2 end]
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
set vdd $env(SIGNOFF_VDD)
set figures [split $figure_list ,]
foreach figure $figures {
    if {$figure ni {bit_errors delay power error_free hit_setup start_hits}} {
        fail "unknown figure $figure"
    }
}

if {[catch {
    set pattern [rxmeasure::read_pattern $pattern_path]
    set errors 0
    set delays {}
    set powers {}
    set peaks(1) {}
    set peaks(-1) {}
    set taus(1) {}
    set taus(-1) {}
    set setups {}
    set start_hits 0
    foreach path $data_paths {
        if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
            set path [file join $env(SIGNOFF_DIR) $path]
        }
        set table [rxmeasure::read_table $path]
        set times [rxmeasure::column $table time]
        set vbus [rxmeasure::column $table vbus]
        set rxd [rxmeasure::column $table rxd]
        set stop [expr {[dict get $pattern stop_ns] * 1e-9}]
        if {[lindex $times end] < 0.999 * $stop} {
            error "$path ends at [lindex $times end] s, before the pattern ($stop s)"
        }

        incr errors [rxmeasure::bit_errors $pattern $times $rxd $vdd]
        lappend delays {*}[rxmeasure::pulse_delays $pattern $times $vbus $rxd $vdd]

        foreach pulse [dict get $pattern pulses] {
            lassign $pulse start polarity
            lassign [rxmeasure::bus_pulse $times $vbus $start $polarity] t50 height base tau
            lappend peaks($polarity) $height
            lappend taus($polarity) $tau
        }

        if {"power" in $figures} {
            set pairs {}
            foreach {volts amps} {vdd33 i33 vdd12 i12 vib iib} {
                lappend pairs [rxmeasure::column $table $volts] [rxmeasure::column $table $amps]
            }
            set from [expr {[lindex [dict get $pattern edges] 0] * 1e-9}]
            lappend powers [rxmeasure::average_power $times $pairs $from $stop]
        }

        # latch outputs: margin of HIT ahead of STROBE, and no hit at 1 ns
        if {"hit_setup" in $figures} {
            set sample [rxmeasure::column $table sample]
            set strobe [rxmeasure::column $table strobe]
            foreach name {hitp hitn} {
                lappend setups {*}[rxmeasure::hit_setup $times [rxmeasure::column $table $name] \
                    $sample $strobe $vdd]
            }
        }
        if {"start_hits" in $figures} {
            foreach name {hitp hitn} {
                set level [rxmeasure::value_at $times [rxmeasure::column $table $name] 1e-9]
                puts [format "${name}_1ns_v = %.3f" $level]
                if {$level >= 0.1 * $vdd} {
                    incr start_hits
                }
            }
        }

        rxmeasure::check_log [file join [file dirname $path] run.log]
    }
} message]} {
    fail $message
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# bus check: peaks and decay times of both polarities
puts [format "bus_peak_pos_v = %.3f" [mean $peaks(1)]]
puts [format "bus_peak_neg_v = %.3f" [mean $peaks(-1)]]
puts [format "bus_tau_pos_ns = %.1f" [expr {[mean $taus(1)] * 1e9}]]
puts [format "bus_tau_neg_ns = %.1f" [expr {[mean $taus(-1)] * 1e9}]]

foreach figure $figures {
    switch $figure {
        bit_errors { puts "bit_errors = $errors" }
        error_free { puts "error_free = [expr {$errors == 0 ? 1 : 0}]" }
        delay { puts [format "delay_ns = %.2f" [expr {[rxmeasure::worst $delays] * 1e9}]] }
        power { puts [format "power_mw = %.4f" [expr {[rxmeasure::worst $powers] * 1e3}]] }
        hit_setup { puts [format "hit_setup_ps = %.0f" [expr {[rxmeasure::least $setups] * 1e12}]] }
        start_hits { puts "start_hits = $start_hits" }
    }
}
