# Tests of the kick measurement (scripts/kick_figures.tcl), sourced by tests/run.tcl

# Synthetic kick run: SAMPLE rises every 25 ns from 20 ns and falls 1 ns later. Each evaluation
# pulls the follower common mode from 0.8 V down by 0.4 V over 0.5 ns and lets it return with
# 2 ns, and each tap dips the same way with its own depth and time constant. One deep evaluation
# has a 0.5 V kick and twice the tap dips. In order "a" DECP rises 0.3 ns and DECN 0.5 ns after
# SAMPLE and the deep evaluation is the first of the window (30 to 225 ns, eight evaluations).
# Order "b" swaps the latches and the taps and puts the deep evaluation last. Known answers:
#   common mode at the decision: 0.56 V at 0.3 ns and 0.40 V at 0.5 ns, 0.30 V on the deep one
#   tap recovery to 1 mV: 0.5 ns + tau * ln(dip / 1 mV)

proc kick_shape {tau time_constant} {
    if {$tau < 0} {
        return 0.0
    }
    if {$tau < 0.5e-9} {
        return [expr {$tau / 0.5e-9}]
    }
    return [expr {exp(-($tau - 0.5e-9) / $time_constant)}]
}

proc kick_edge {t at width} {
    return [expr {min(1.0, max(0.0, ($t - $at + $width / 2.0) / $width))}]
}

proc write_kick_case {folder order {log_line ""}} {
    file mkdir $folder
    set rises {}
    for {set k 0} {$k < 10} {incr k} {
        lappend rises [expr {20e-9 + $k * 25e-9}]
    }
    if {$order eq "a"} {
        lassign {0.3e-9 0.5e-9 1 0.020 2e-9 0.030 3e-9} decp_at decn_at deep dip_h tau_h dip_l tau_l
    } else {
        lassign {0.5e-9 0.3e-9 8 0.030 3e-9 0.020 2e-9} decp_at decn_at deep dip_h tau_h dip_l tau_l
    }
    set channel [open [file join $folder kick.dat] w]
    puts $channel " time outp outn taph tapl sample decp decn"
    for {set i 0} {$i <= 13000} {incr i} {
        set t [expr {$i * 20e-12}]
        set common 0.8
        set taph 0.5
        set tapl 0.5
        set sample 0.0
        set decp 0.0
        set decn 0.0
        foreach rise $rises {
            set k [expr {round(($rise - 20e-9) / 25e-9)}]
            set scale [expr {$k == $deep ? 2.0 : 1.0}]
            set depth [expr {$k == $deep ? 0.5 : 0.4}]
            set tau [expr {$t - $rise}]
            set common [expr {$common - $depth * [kick_shape $tau 2e-9]}]
            set taph [expr {$taph - $scale * $dip_h * [kick_shape $tau $tau_h]}]
            set tapl [expr {$tapl - $scale * $dip_l * [kick_shape $tau $tau_l]}]
            set sample [expr {$sample + [kick_edge $t $rise 50e-12] \
                - [kick_edge $t [expr {$rise + 1e-9}] 50e-12]}]
            set decp [expr {$decp + [kick_edge $t [expr {$rise + $decp_at}] 40e-12] \
                - [kick_edge $t [expr {$rise + 1.2e-9}] 40e-12]}]
            set decn [expr {$decn + [kick_edge $t [expr {$rise + $decn_at}] 40e-12] \
                - [kick_edge $t [expr {$rise + 1.2e-9}] 40e-12]}]
        }
        puts $channel [format "%.5e %.6f %.6f %.6f %.6f %.4f %.4f %.4f" $t \
            [expr {$common + 0.005}] [expr {$common - 0.005}] $taph $tapl \
            [expr {1.2 * $sample}] [expr {1.2 * $decp}] [expr {1.2 * $decn}]]
    }
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: Aparx receiver, evaluation kick"
    if {$log_line ne ""} {
        puts $channel $log_line
    }
    puts $channel "Transient iterations = 1000"
    close $channel
}

write_kick_case [file join $work kick_a] a
write_kick_case [file join $work kick_b] b
write_kick_case [file join $work kick_bad_node] a \
    "Warning: Nodeset on non-existent node xdut.xcore.xlp.hitb, ignored"

proc kick_columns {folder} {
    set table [rxmeasure::read_table [file join $folder kick.dat]]
    set result {}
    foreach name {time outp outn taph tapl sample decp decn} {
        lappend result [rxmeasure::column $table $name]
    }
    return $result
}

# run kick_figures.tcl on a run folder; returns {exit_code output}
proc run_kick {folder args} {
    global root env
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root scripts kick_figures.tcl] {*}$args 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $code $output]
}

# median

test median-1 {the median of odd and even counts, in any order} -body {
    list [rxmeasure::median {3 1 2}] [rxmeasure::median {1 2 3}] [rxmeasure::median {4 1 3 2}] \
        [rxmeasure::median {5}]
} -result {2 2 2.5 5}

test median-2 {an empty list has no median} -body {
    rxmeasure::median {}
} -returnCodes error -match glob -result {*nothing*}

# follower common mode

test kick-1 {common mode at the decision, its low and the kick, on eight evaluations} -body {
    lassign [kick_columns [file join $work kick_a]] times outp outn taph tapl sample decp decn
    set evaluations [rxmeasure::kick_common_mode $times $outp $outn $sample $decp $decn 1.2 \
        30e-9 225e-9]
    set decision [rxmeasure::pick $evaluations decision]
    set low [rxmeasure::pick $evaluations low]
    list [llength $evaluations] [near [rxmeasure::least $decision] 0.30 0.002] \
        [near [rxmeasure::median $decision] 0.40 0.002] [near [rxmeasure::least $low] 0.30 0.002] \
        [near [rxmeasure::median [rxmeasure::pick $evaluations rest]] 0.80 0.001] \
        [near [rxmeasure::worst [rxmeasure::pick $evaluations decide]] 0.5e-9 0.02e-9] \
        [near [lindex $decision 0] 0.30 0.002] [near [lindex $decision 1] 0.40 0.002]
} -result {8 1 1 1 1 1 1 1}

test kick-2 {latches and the deep sample in the other order give the same worst} -body {
    lassign [kick_columns [file join $work kick_b]] times outp outn taph tapl sample decp decn
    set evaluations [rxmeasure::kick_common_mode $times $outp $outn $sample $decp $decn 1.2 \
        30e-9 225e-9]
    set decision [rxmeasure::pick $evaluations decision]
    list [llength $evaluations] [near [rxmeasure::least $decision] 0.30 0.002] \
        [near [rxmeasure::median $decision] 0.40 0.002] [near [lindex $decision end] 0.30 0.002] \
        [near [lindex $decision 0] 0.40 0.002]
} -result {8 1 1 1 1}

test kick-3 {a latch that does not decide while SAMPLE is high fails} -body {
    lassign [kick_columns [file join $work kick_a]] times outp outn taph tapl sample decp decn
    set still [lrepeat [llength $times] 0.0]
    rxmeasure::kick_common_mode $times $outp $outn $sample $decp $still 1.2 30e-9 225e-9
} -returnCodes error -match glob -result {*DECN did not rise*}

test kick-4 {a window without a SAMPLE rise fails} -body {
    rxmeasure::kick_common_mode $times $outp $outn $sample $decp $decn 1.2 21e-9 44e-9
} -returnCodes error -match glob -result {*no SAMPLE rise*}

# tap dip and recovery

test tap-1 {dips and recoveries of both taps} -body {
    lassign [kick_columns [file join $work kick_a]] times outp outn taph tapl sample decp decn
    set high [rxmeasure::tap_kick $times $taph $sample 1.2 30e-9 225e-9]
    set low [rxmeasure::tap_kick $times $tapl $sample 1.2 30e-9 225e-9]
    set recovery_h [rxmeasure::pick $high recovery]
    set recovery_l [rxmeasure::pick $low recovery]
    list [llength $high] [near [rxmeasure::worst [rxmeasure::pick $high dip]] 0.040 0.0002] \
        [near [rxmeasure::median [rxmeasure::pick $high dip]] 0.020 0.0002] \
        [near [rxmeasure::worst $recovery_h] [expr {0.5e-9 + 2e-9 * log(40)}] 0.05e-9] \
        [near [rxmeasure::median $recovery_h] [expr {0.5e-9 + 2e-9 * log(20)}] 0.05e-9] \
        [near [rxmeasure::worst [rxmeasure::pick $low dip]] 0.060 0.0002] \
        [near [rxmeasure::worst $recovery_l] [expr {0.5e-9 + 3e-9 * log(60)}] 0.05e-9] \
        [near [rxmeasure::median $recovery_l] [expr {0.5e-9 + 3e-9 * log(30)}] 0.05e-9] \
        [lsort -unique [rxmeasure::pick $low recovered]]
} -result {8 1 1 1 1 1 1 1 1}

test tap-2 {the taps and the deep sample swapped} -body {
    lassign [kick_columns [file join $work kick_b]] times outp outn taph tapl sample decp decn
    set high [rxmeasure::tap_kick $times $taph $sample 1.2 30e-9 225e-9]
    set low [rxmeasure::tap_kick $times $tapl $sample 1.2 30e-9 225e-9]
    list [near [rxmeasure::worst [rxmeasure::pick $high dip]] 0.060 0.0002] \
        [near [rxmeasure::worst [rxmeasure::pick $high recovery]] \
            [expr {0.5e-9 + 3e-9 * log(60)}] 0.05e-9] \
        [near [rxmeasure::worst [rxmeasure::pick $low dip]] 0.040 0.0002] \
        [near [rxmeasure::median [rxmeasure::pick $low recovery]] \
            [expr {0.5e-9 + 2e-9 * log(20)}] 0.05e-9] \
        [near [dict get [lindex $high end] dip] 0.060 0.0002]
} -result {1 1 1 1 1}

test tap-3 {a tap still out of the band before the next SAMPLE counts the whole period} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
    set sample {0 1.2 1.2 0 0 1.2 1.2 0}
    set tap {0.5 0.5 0.48 0.49 0.495 0.497 0.498 0.499}
    set periods [rxmeasure::tap_kick $times $tap $sample 1.2 0 1e-9 1e-3 0.25e-9]
    list [llength $periods] [dict get [lindex $periods 0] recovered] \
        [near [dict get [lindex $periods 0] recovery] 3.75e-9 1e-12] \
        [near [dict get [lindex $periods 0] dip] 0.02 1e-6]
} -result {1 0 1 1}

test tap-4 {a tap that rises is out of the band as well, with a negative dip} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}
    set sample {0 1.2 1.2 0 0 1.2 1.2}
    set tap {0.5 0.5 0.52 0.51 0.5 0.5 0.5}
    set period [lindex [rxmeasure::tap_kick $times $tap $sample 1.2 0 1e-9 1e-3 0.25e-9] 0]
    list [near [dict get $period dip] 0.0 1e-9] [near [dict get $period recovery] 3.4e-9 0.01e-9]
} -result {1 1}

test tap-5 {the last SAMPLE rise of a table closes no period} -body {
    rxmeasure::tap_kick $times $tap $sample 1.2 4e-9 6e-9 1e-3 0.25e-9
} -returnCodes error -match glob -result {*no SAMPLE rise after*}

# kick_figures.tcl

test kick-figures-1 {the figures of the synthetic run} -body {
    lassign [run_kick [file join $work kick_a] kick.dat 30e-9 225e-9 30e-9 225e-9] code output
    list $code [figure $output evaluations] [figure $output cm_rest_v] \
        [figure $output cm_decision_min_v] [figure $output cm_decision_typ_v] \
        [figure $output cm_low_min_v] [figure $output cm_kick_max_mv] \
        [figure $output cm_kick_typ_mv] [figure $output decide_max_ns] \
        [figure $output taph_dip_max_mv] [figure $output taph_dip_typ_mv] \
        [near [figure $output taph_recovery_max_ns] 7.88 0.05] \
        [near [figure $output tapl_recovery_typ_ns] 10.70 0.05] [figure $output tapl_unrecovered]
} -result {0 8 0.800 0.300 0.400 0.300 500.0 400.0 0.50 40.0 20.0 1 1 0}

test kick-figures-2 {the swapped run gives the worst figures of the other tap} -body {
    lassign [run_kick [file join $work kick_b] kick.dat 30e-9 225e-9 30e-9 225e-9] code output
    list $code [figure $output cm_decision_min_v] [figure $output taph_dip_max_mv] \
        [figure $output tapl_dip_max_mv] [figure $output taph_periods]
} -result {0 0.300 60.0 40.0 8}

test kick-figures-3 {a node that does not exist in the log fails} -body {
    set folder [file join $work kick_bad_node]
    lassign [run_kick $folder kick.dat 30e-9 225e-9 30e-9 225e-9] code output
    list $code [string match {*non-existent node*} $output] [figure $output cm_decision_min_v]
} -result {1 1 {}}

test kick-figures-4 {a run folder without its log fails} -body {
    set folder [file join $work kick_no_log]
    file mkdir $folder
    file copy -force [file join $work kick_a kick.dat] $folder
    lindex [run_kick $folder kick.dat 30e-9 225e-9 30e-9 225e-9] 0
} -result 1

test kick-figures-5 {a missing or garbled table fails} -body {
    set folder [file join $work kick_garbled]
    file mkdir $folder
    file copy -force [file join $work kick_a run.log] $folder
    file copy -force [file join $cases garbled.dat] [file join $folder kick.dat]
    list [lindex [run_kick [file join $work kick_a] nothing.dat 30e-9 225e-9 30e-9 225e-9] 0] \
        [lindex [run_kick $folder kick.dat 30e-9 225e-9 30e-9 225e-9] 0]
} -result {1 1}

test kick-figures-6 {a table without the follower outputs fails} -body {
    set no_outputs [file join $cases no_rxd.dat]
    lassign [run_kick [file join $work kick_a] $no_outputs 30e-9 225e-9 30e-9 225e-9] code output
    list $code [string match {*no column*} $output]
} -result {1 1}

test kick-figures-7 {a window past the end of the table or a missing argument fails} -body {
    list [lindex [run_kick [file join $work kick_a] kick.dat 30e-9 300e-9 30e-9 225e-9] 0] \
        [lindex [run_kick [file join $work kick_a] kick.dat 30e-9 225e-9 30e-9] 0]
} -result {1 1}
