# Waveform measurements for the Aparx benches: bit errors, pulse delay, power, thresholds.
# Every procedure raises an error on input it cannot judge, so a bench never reports a
# figure from a missing, short or garbled waveform.

namespace eval rxmeasure {}

# table reader

proc rxmeasure::read_table {path} {
    if {![file readable $path]} {
        error "rxmeasure: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "rxmeasure: $path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "rxmeasure: $path has no header line starting with time"
    }
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "rxmeasure: $path line $number has [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "rxmeasure: $path line $number: '$value' is not a number"
            }
            lappend columns($name) $value
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "rxmeasure: $path line $number: time runs backwards"
        }
        set last $time
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

proc rxmeasure::column {table name} {
    if {![dict exists $table $name]} {
        error "rxmeasure: waveform has no column $name (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# interpolation and crossings

# index of the last sample at or before t (binary search)
proc rxmeasure::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "rxmeasure: time $t lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc rxmeasure::value_at {times values t} {
    set i [index_before $times $t]
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# first crossing of level in direction rise or fall within [from, to]; "" if none
proc rxmeasure::first_crossing {times values level direction from to} {
    set i [index_before $times $from]
    set count [llength $times]
    set v0 [value_at $times $values $from]
    set t0 $from
    for {incr i} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        set v1 [lindex $values $i]
        if {$t1 > $to} {
            set v1 [value_at $times $values $to]
            set t1 $to
        }
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } elseif {$direction eq "fall"} {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        } else {
            error "rxmeasure: direction must be rise or fall, not $direction"
        }
        if {$hit} {
            if {$v1 == $v0} {
                return $t1
            }
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        if {$t1 >= $to} {
            break
        }
        set t0 $t1
        set v0 $v1
    }
    return ""
}

# extreme (max or min) of values within [from, to]: returns {time value}
proc rxmeasure::extreme {times values kind from to} {
    set best_t $from
    set best_v [value_at $times $values $from]
    set i [index_before $times $from]
    set count [llength $times]
    for {incr i} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t > $to} {
            break
        }
        set v [lindex $values $i]
        if {($kind eq "max" && $v > $best_v) || ($kind eq "min" && $v < $best_v)} {
            set best_t $t
            set best_v $v
        }
    }
    return [list $best_t $best_v]
}

# pattern description written by scripts/gen_pattern.tcl

proc rxmeasure::read_pattern {path} {
    if {![file readable $path]} {
        error "rxmeasure: cannot read pattern $path"
    }
    set channel [open $path r]
    set pattern [dict create]
    while {[gets $channel line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        dict set pattern [lindex $line 0] [lindex $line 1]
    }
    close $channel
    foreach key {bit_ns sample_after_ns bits edges pulses} {
        if {![dict exists $pattern $key]} {
            error "rxmeasure: pattern $path has no $key"
        }
    }
    if {[llength [dict get $pattern bits]] != [llength [dict get $pattern edges]]} {
        error "rxmeasure: pattern $path has unequal bit and edge lists"
    }
    return $pattern
}

# bit errors: RXD sampled sample_after_ns after each nominal bit edge, against vdd/2

proc rxmeasure::bit_errors {pattern times rxd vdd} {
    set errors 0
    set after [expr {[dict get $pattern sample_after_ns] * 1e-9}]
    foreach bit [dict get $pattern bits] edge [dict get $pattern edges] {
        set level [value_at $times $rxd [expr {$edge * 1e-9 + $after}]]
        set seen [expr {$level > $vdd / 2.0 ? 1 : 0}]
        if {$seen != $bit} {
            incr errors
        }
    }
    return $errors
}

# one bus pulse: {t50 peak baseline tau} of the differential bus voltage
proc rxmeasure::bus_pulse {times vbus start polarity} {
    set t0 [expr {$start * 1e-9}]
    set base [value_at $times $vbus $t0]
    set kind [expr {$polarity > 0 ? "max" : "min"}]
    lassign [extreme $times $vbus $kind $t0 [expr {$t0 + 30e-9}]] t_peak v_peak
    set height [expr {$v_peak - $base}]
    if {$height * $polarity < 0.1} {
        error "rxmeasure: no bus pulse of polarity $polarity at $start ns"
    }
    set direction [expr {$polarity > 0 ? "rise" : "fall"}]
    set back [expr {$polarity > 0 ? "fall" : "rise"}]
    set t50 [first_crossing $times $vbus [expr {$base + 0.5 * $height}] $direction $t0 $t_peak]
    if {$t50 eq ""} {
        set t50 $t_peak
    }
    set t_decay [first_crossing $times $vbus [expr {$base + $height / exp(1.0)}] $back $t_peak \
        [expr {$t0 + 400e-9}]]
    set tau [expr {$t_decay eq "" ? -1 : $t_decay - $t_peak}]
    return [list $t50 $height $base $tau]
}

# delay of each pulse from the 50% point of its leading edge to the RXD edge it must cause;
# a pulse with no such edge before the next nominal bit edge counts as missing_ns
proc rxmeasure::pulse_delays {pattern times vbus rxd vdd {missing_ns 500}} {
    set bit_s [expr {[dict get $pattern bit_ns] * 1e-9}]
    set edges [dict get $pattern edges]
    set result {}
    foreach pulse [dict get $pattern pulses] {
        lassign $pulse start polarity index
        lassign [bus_pulse $times $vbus $start $polarity] t50
        set end [expr {[lindex $edges $index] * 1e-9 + $bit_s}]
        if {$end > [lindex $times end]} {
            set end [lindex $times end]
        }
        set direction [expr {$polarity > 0 ? "rise" : "fall"}]
        set t_rxd [first_crossing $times $rxd [expr {$vdd / 2.0}] $direction $t50 $end]
        if {$t_rxd eq ""} {
            lappend result [expr {$missing_ns * 1e-9}]
        } else {
            lappend result [expr {$t_rxd - $t50}]
        }
    }
    return $result
}

proc rxmeasure::worst {values} {
    if {[llength $values] == 0} {
        error "rxmeasure: nothing to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# average power from pairs of supply voltage and source current (ngspice sign: a source
# delivering power has negative current), trapezoidal over [from, to]
proc rxmeasure::average_power {times pairs from to} {
    if {$to <= $from} {
        error "rxmeasure: empty power window"
    }
    set energy 0.0
    set count [llength $times]
    set previous_t ""
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t < $from || $t > $to} {
            continue
        }
        set p 0.0
        foreach {volts amps} $pairs {
            set p [expr {$p - [lindex $volts $i] * [lindex $amps $i]}]
        }
        if {$previous_t ne ""} {
            set energy [expr {$energy + 0.5 * ($p + $previous_p) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_p $p
    }
    if {$previous_t eq ""} {
        error "rxmeasure: no samples in the power window"
    }
    return [expr {$energy / ($to - $from)}]
}

# threshold of a latch from a slow ramp: the input at the SAMPLE rise that produced the first
# rising edge of hit within [from, to]
# A latch whose threshold lies below zero hits from the start of its ramp. With the window of
# the ramp that moves the other way (back_from, back_to), its threshold is then the input at
# the last SAMPLE rise that still gave a hit there.
proc rxmeasure::ramp_threshold {times vin sample hit vdd from to {back_from ""} {back_to ""}} {
    if {[value_at $times $hit $from] > $vdd / 2.0} {
        if {$back_from eq ""} {
            error "rxmeasure: the latch output was already high at the start of the ramp"
        }
        if {[value_at $times $hit $back_from] < $vdd / 2.0} {
            error "rxmeasure: the latch output was high at the start of the ramp and low at the start of the other one"
        }
        set t_drop [first_crossing $times $hit [expr {$vdd / 2.0}] fall $back_from $back_to]
        if {$t_drop eq ""} {
            error "rxmeasure: the latch output was high at the start of the ramp and never fell on the other one"
        }
        set edges [sample_rises $times $sample $vdd [expr {$t_drop - 60e-9}] $t_drop]
        if {[llength $edges] < 2} {
            error "rxmeasure: no two SAMPLE edges before the latch output fell"
        }
        return [value_at $times $vin [lindex $edges end-1]]
    }
    set t_hit [first_crossing $times $hit [expr {$vdd / 2.0}] rise $from $to]
    if {$t_hit eq ""} {
        error "rxmeasure: the latch output never rose between [expr {$from * 1e9}] and [expr {$to * 1e9}] ns"
    }
    set edges [sample_rises $times $sample $vdd [expr {$t_hit - 30e-9}] $t_hit]
    if {[llength $edges] == 0} {
        error "rxmeasure: no SAMPLE edge before the latch output rose"
    }
    return [value_at $times $vin [lindex $edges end]]
}

# times of the SAMPLE edges of one direction (rise or fall) within [from, to]
proc rxmeasure::sample_edges {times sample vdd direction from to} {
    set edges {}
    set t $from
    while {1} {
        set next [first_crossing $times $sample [expr {$vdd / 2.0}] $direction $t $to]
        if {$next eq ""} {
            break
        }
        lappend edges $next
        set t [expr {$next + 1e-12}]
    }
    return $edges
}

proc rxmeasure::sample_rises {times sample vdd from to} {
    return [sample_edges $times $sample $vdd rise $from $to]
}

# every crossing of level, in time order: a list of {time rise|fall}
proc rxmeasure::crossings {times values level} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level && $v1 >= $level) || ($v0 > $level && $v1 <= $level)} {
            set t [expr {$v1 == $v0 ? $t1 : $t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend result [list $t [expr {$v1 > $v0 ? "rise" : "fall"}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# times of the rising crossings of vdd/2
proc rxmeasure::rises {times values vdd} {
    set result {}
    foreach crossing [crossings $times $values [expr {$vdd / 2.0}]] {
        lassign $crossing t direction
        if {$direction eq "rise"} {
            lappend result $t
        }
    }
    return $result
}

# HIT against STROBE
# For every edge of hit (a crossing of vdd/2), the time from the point where it has settled
# (90% of the swing for a set, 10% for a clear) to the STROBE rise that takes the decision: the
# first one after the SAMPLE rise that made it. A HIT that settles after that STROBE gives a
# negative margin; one that never settles, or moves before any SAMPLE, fails.
proc rxmeasure::hit_setup {times hit sample strobe vdd} {
    set sample_rises [rises $times $sample $vdd]
    set strobe_rises [rises $times $strobe $vdd]
    set edges [crossings $times $hit [expr {$vdd / 2.0}]]
    set margins {}
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge t50 direction
        set until [expr {$next eq "" ? [lindex $times end] : [lindex $next 0]}]
        if {$direction eq "rise"} {
            set t_settled [first_crossing $times $hit [expr {0.9 * $vdd}] rise $t50 $until]
        } else {
            set t_settled [first_crossing $times $hit [expr {0.1 * $vdd}] fall $t50 $until]
        }
        if {$t_settled eq ""} {
            error "rxmeasure: HIT crossed half the supply ($direction) at $t50 s and never settled"
        }
        set t_sample ""
        foreach t $sample_rises {
            if {$t > $t50} {
                break
            }
            set t_sample $t
        }
        if {$t_sample eq ""} {
            error "rxmeasure: HIT moved ($direction) at $t50 s, before the first SAMPLE"
        }
        set t_strobe ""
        foreach t $strobe_rises {
            if {$t > $t_sample} {
                set t_strobe $t
                break
            }
        }
        if {$t_strobe eq ""} {
            error "rxmeasure: no STROBE after the SAMPLE at $t_sample s that moved HIT"
        }
        lappend margins [expr {$t_strobe - $t_settled}]
    }
    return $margins
}

proc rxmeasure::least {values} {
    if {[llength $values] == 0} {
        error "rxmeasure: nothing to take the least of"
    }
    return [::tcl::mathfunc::min {*}$values]
}

# ngspice log of a run: a .nodeset, .ic or probe on a node that does not exist is only a
# warning there, and the run goes on without it
proc rxmeasure::check_log {path} {
    if {![file readable $path]} {
        error "rxmeasure: cannot read the simulator log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*non-existent node.*$} $text line]} {
        error "rxmeasure: $path: [string trim $line]"
    }
}

# ---------------------------------------------------------------------------------------------
# Evaluation kick (design review F13)

proc rxmeasure::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "rxmeasure: nothing to take the median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

proc rxmeasure::sample_falls {times sample vdd from to} {
    return [sample_edges $times $sample $vdd fall $from $to]
}

# Follower common mode through each evaluation whose SAMPLE rise lies in [from, to]. Returns one
# dict a sample: rise, rest (common mode lead before the rise), low (lowest common mode while
# SAMPLE is high), decision (the lower common mode of the two DEC rises) and decide (the later
# DEC rise after the SAMPLE rise). A latch that has not decided when SAMPLE falls fails.
proc rxmeasure::kick_common_mode {times outp outn sample decp decn vdd from to {lead 0.25e-9}} {
    set common {}
    foreach p $outp n $outn {
        lappend common [expr {($p + $n) / 2.0}]
    }
    set rises [sample_rises $times $sample $vdd $from $to]
    if {[llength $rises] == 0} {
        error "rxmeasure: no SAMPLE rise between $from and $to s"
    }
    set result {}
    foreach rise $rises {
        set fall [first_crossing $times $sample [expr {$vdd / 2.0}] fall $rise [lindex $times end]]
        if {$fall eq ""} {
            error "rxmeasure: SAMPLE never fell after its rise at $rise s"
        }
        set decisions {}
        set latest 0.0
        foreach dec [list $decp $decn] name {DECP DECN} {
            set t_dec [first_crossing $times $dec [expr {$vdd / 2.0}] rise $rise $fall]
            if {$t_dec eq ""} {
                error "rxmeasure: $name did not rise between the SAMPLE edges at $rise and $fall s"
            }
            lappend decisions [value_at $times $common $t_dec]
            set latest [expr {max($latest, $t_dec - $rise)}]
        }
        lappend result [dict create rise $rise \
            rest [value_at $times $common [expr {$rise - $lead}]] \
            low [lindex [extreme $times $common min $rise $fall] 1] \
            decision [least $decisions] decide $latest]
    }
    return $result
}

# Dip of a tap after each SAMPLE rise in [from, to], against its level lead before the rise, and
# the time from the rise until the tap stays within band of that level. A period ends lead before
# the next SAMPLE rise, because the SAMPLE edge couples into the taps before it crosses half the
# supply. A tap still outside the band there gives the whole period and counts as unrecovered.
# Returns one dict a sample: rise, level, dip, recovery, recovered (1 or 0).
proc rxmeasure::tap_kick {times tap sample vdd from to {band 1e-3} {lead 0.25e-9}} {
    set rises [sample_rises $times $sample $vdd $from [lindex $times end]]
    set result {}
    foreach rise $rises next [lrange $rises 1 end] {
        if {$rise > $to} {
            break
        }
        if {$next eq ""} {
            error "rxmeasure: no SAMPLE rise after $rise s to close its period"
        }
        set level [value_at $times $tap [expr {$rise - $lead}]]
        set next [expr {$next - $lead}]
        set low [lindex [extreme $times $tap min $rise $next] 1]

        # last time within the period at which the tap was outside the band
        set i [index_before $times $rise]
        set out_until $rise
        set v0 [value_at $times $tap $rise]
        set t0 $rise
        for {incr i} {$i < [llength $times]} {incr i} {
            set t1 [lindex $times $i]
            if {$t1 > $next} {
                set t1 $next
                set v1 [value_at $times $tap $next]
            } else {
                set v1 [lindex $tap $i]
            }
            set e0 [expr {abs($v0 - $level) - $band}]
            set e1 [expr {abs($v1 - $level) - $band}]
            if {$e1 > 0} {
                set out_until $t1
            } elseif {$e0 > 0} {
                set out_until [expr {$t0 + $e0 * ($t1 - $t0) / ($e0 - $e1)}]
            }
            if {$t1 >= $next} {
                break
            }
            set t0 $t1
            set v0 $v1
        }
        set recovered [expr {abs([value_at $times $tap $next] - $level) <= $band}]
        lappend result [dict create rise $rise level $level dip [expr {$level - $low}] \
            recovery [expr {$out_until - $rise}] recovered $recovered]
    }
    if {[llength $result] == 0} {
        error "rxmeasure: no SAMPLE period starts between $from and $to s"
    }
    return $result
}

# one key of a list of dicts
proc rxmeasure::pick {records key} {
    set values {}
    foreach record $records {
        lappend values [dict get $record $key]
    }
    return $values
}
