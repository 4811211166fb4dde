#!/usr/bin/env tclsh
# Tests of the measurement scripts and the pattern generator.
# Usage: tclsh tests/run.tcl   (prints "N passed, N failed" and exits non-zero on a failure)

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts rxmeasure.tcl]

set work [file join [::tcltest::temporaryDirectory] aparx_tests_[pid]]
file delete -force $work
file mkdir $work
exec tclsh [file join $cases make_cases.tcl] $work

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# run a script with SIGNOFF_VDD set; returns {exit_code output}
proc run_script {script args} {
    global root env
    set env(SIGNOFF_VDD) 1.2
    catch {unset env(SIGNOFF_DIR)}
    set code [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return ""
    }
    return $value
}

# tables

test table-1 {a valid table gives its columns} -body {
    set table [rxmeasure::read_table [file join $work four_bits.dat]]
    list [llength [rxmeasure::column $table time]] [lindex [rxmeasure::column $table vbus] 0]
} -result {4401 2.700000}

test table-2 {a missing file fails} -body {
    rxmeasure::read_table [file join $work nothing.dat]
} -returnCodes error -match glob -result {*cannot read*}

test table-3 {a garbled number fails} -body {
    rxmeasure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test table-4 {a missing column fails} -body {
    rxmeasure::column [rxmeasure::read_table [file join $cases no_rxd.dat]] rxd
} -returnCodes error -match glob -result {*no column rxd*}

# crossings and extremes

set ramp_t {0 1 2 3 4}
set ramp_v {0 0.25 0.5 0.75 1.0}

test cross-1 {a rising crossing is found at its interpolated time} -body {
    rxmeasure::first_crossing $ramp_t $ramp_v 0.6 rise 0 4
} -result 2.4

test cross-2 {a rising ramp has no falling crossing} -body {
    rxmeasure::first_crossing $ramp_t $ramp_v 0.6 fall 0 4
} -result {}

test cross-3 {outside the waveform fails} -body {
    rxmeasure::value_at $ramp_t $ramp_v 5
} -returnCodes error -match glob -result {*outside*}

test worst-1 {the worst of two unequal values, in both orders} -body {
    list [rxmeasure::worst {1 3}] [rxmeasure::worst {3 1}] [rxmeasure::worst {-2 -5}]
} -result {3 3 -2}

test extreme-1 {the minimum and the maximum, in both orders} -body {
    list [lindex [rxmeasure::extreme {0 1 2 3} {0 -2 5 1} min 0 3] 1] \
        [lindex [rxmeasure::extreme {0 1 2 3} {0 5 -2 1} max 0 3] 1]
} -result {-2 5}

# receiver figures on the synthetic four-bit run

test bits-1 {a correct RXD has no bit error} -body {
    set pattern [rxmeasure::read_pattern [file join $cases four_bits.txt]]
    set table [rxmeasure::read_table [file join $work four_bits.dat]]
    rxmeasure::bit_errors $pattern [rxmeasure::column $table time] [rxmeasure::column $table rxd] 1.2
} -result 0

test bits-2 {an inverted RXD is wrong in every bit} -body {
    set inverted {}
    foreach value [rxmeasure::column $table rxd] {
        lappend inverted [expr {1.2 - $value}]
    }
    rxmeasure::bit_errors $pattern [rxmeasure::column $table time] $inverted 1.2
} -result 4

test delay-1 {each pulse is 40 ns from its 50% point to RXD} -body {
    set delays [rxmeasure::pulse_delays $pattern [rxmeasure::column $table time] \
        [rxmeasure::column $table vbus] [rxmeasure::column $table rxd] 1.2]
    set ok 1
    foreach delay $delays {
        if {![near $delay 40e-9 0.5e-9]} { set ok 0 }
    }
    list [llength $delays] $ok
} -result {2 1}

test delay-2 {an RXD edge of the wrong direction counts as a missing 500 ns} -body {
    set delays [rxmeasure::pulse_delays $pattern [rxmeasure::column $table time] \
        [rxmeasure::column $table vbus] $inverted 1.2]
    list [expr {round([lindex $delays 0] * 1e9)}] [expr {round([lindex $delays 1] * 1e9)}]
} -result {500 500}

test bus-1 {bus pulse heights and decay times with their signs} -body {
    set times [rxmeasure::column $table time]
    set vbus [rxmeasure::column $table vbus]
    lassign [rxmeasure::bus_pulse $times $vbus 500 -1] t50n heightn basen taun
    lassign [rxmeasure::bus_pulse $times $vbus 1000 1] t50p heightp basep taup
    list [near $heightn -2.2 0.01] [near $taun 130e-9 2e-9] [near $heightp 2.2 0.05] \
        [near $taup 35e-9 1e-9] [near $t50n 502e-9 0.3e-9]
} -result {1 1 1 1 1}

test bus-2 {a pulse of the wrong polarity is no pulse} -body {
    rxmeasure::bus_pulse [rxmeasure::column $table time] [rxmeasure::column $table vbus] 500 1
} -returnCodes error -match glob -result {*no bus pulse*}

test power-1 {power of three supplies with their own signs} -body {
    set pairs {}
    foreach {volts amps} {vdd33 i33 vdd12 i12 vib iib} {
        lappend pairs [rxmeasure::column $table $volts] [rxmeasure::column $table $amps]
    }
    near [rxmeasure::average_power [rxmeasure::column $table time] $pairs 0 2e-6] 222e-6 1e-9
} -result 1

# latch outputs against STROBE

# 10 ps grid over 100 ns; SAMPLE rises through 0.6 V at 10, 35, 60 and 85 ns, STROBE at 13, 38,
# 63 and 88 ns
proc pulses {times centres} {
    set values {}
    foreach t $times {
        set v 0.0
        foreach centre $centres {
            if {$t >= $centre - 25e-12 && $t < $centre + 25e-12} {
                set v [expr {0.6 + 1.2 * ($t - $centre) / 50e-12}]
            } elseif {$t >= $centre + 25e-12 && $t < $centre + 2e-9} {
                set v 1.2
            }
        }
        lappend values $v
    }
    return $values
}
# piecewise-linear waveform through {time value} corners
proc corners {times points} {
    set values {}
    foreach t $times {
        set v [lindex $points 1]
        foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} {
                if {$t >= $t0} { set v $v0 }
                break
            }
            if {$t >= $t0 && $t < $t1} {
                set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend values $v
    }
    return $values
}
set grid {}
for {set i 0} {$i <= 10000} {incr i} {
    lappend grid [expr {$i * 10e-12}]
}
set sample_wave [pulses $grid {10e-9 35e-9 60e-9 85e-9}]
set strobe_wave [pulses $grid {13e-9 38e-9 63e-9 88e-9}]

test setup-1 {a sharp set at its 90% point and a slow clear at its 10% point} -body {
    # set from 11.0 to 11.2 ns (90% at 11.18 ns), clear from 61 to 62 ns (10% at 61.9 ns)
    set hit [corners $grid {0 0 11e-9 0 11.2e-9 1.2 61e-9 1.2 62e-9 0}]
    set margins [rxmeasure::hit_setup $grid $hit $sample_wave $strobe_wave 1.2]
    list [llength $margins] [near [lindex $margins 0] 1.82e-9 5e-12] [near [lindex $margins 1] 1.1e-9 5e-12]
} -result {2 1 1}

test setup-2 {a HIT that settles after its STROBE gives a negative margin} -body {
    # rises from 87.5 to 88.5 ns: half way at 88.0 ns after the SAMPLE of 85 ns, 90% at 88.4 ns
    set hit [corners $grid {0 0 87.5e-9 0 88.5e-9 1.2}]
    set margins [rxmeasure::hit_setup $grid $hit $sample_wave $strobe_wave 1.2]
    list [llength $margins] [near [lindex $margins 0] -0.4e-9 5e-12]
} -result {1 1}

test setup-3 {the least margin, in both orders} -body {
    set late_first [corners $grid {0 0 36e-9 0 37.8e-9 1.2 61e-9 1.2 61.2e-9 0}]
    set late_last [corners $grid {0 0 36e-9 0 36.2e-9 1.2 61e-9 1.2 62.8e-9 0}]
    list [rxmeasure::least {3 1}] [rxmeasure::least {1 3}] \
        [near [rxmeasure::least [rxmeasure::hit_setup $grid $late_first $sample_wave $strobe_wave 1.2]] 0.38e-9 5e-12] \
        [near [rxmeasure::least [rxmeasure::hit_setup $grid $late_last $sample_wave $strobe_wave 1.2]] 0.38e-9 5e-12]
} -result {1 1 1 1}

test setup-4 {a HIT that crosses half the supply and never settles fails} -body {
    set hit [corners $grid {0 0 36e-9 0 36.5e-9 0.9 37e-9 0}]
    rxmeasure::hit_setup $grid $hit $sample_wave $strobe_wave 1.2
} -returnCodes error -match glob -result {*never settled*}

test setup-5 {a HIT that moves before the first SAMPLE fails} -body {
    set hit [corners $grid {0 0 5e-9 0 5.2e-9 1.2}]
    rxmeasure::hit_setup $grid $hit $sample_wave $strobe_wave 1.2
} -returnCodes error -match glob -result {*before the first SAMPLE*}

test setup-6 {a HIT edge with no STROBE after its SAMPLE fails} -body {
    set hit [corners $grid {0 0 86e-9 0 86.2e-9 1.2}]
    rxmeasure::hit_setup $grid $hit $sample_wave [pulses $grid {13e-9 38e-9 63e-9}] 1.2
} -returnCodes error -match glob -result {*no STROBE*}

# simulator logs

test log-1 {a clean log passes} -body {
    rxmeasure::check_log [file join $work run.log]
} -result {}

test log-2 {a nodeset on a node that does not exist fails} -body {
    rxmeasure::check_log [file join $cases missing_node run.log]
} -returnCodes error -match glob -result {*non-existent node - xdut.xcore.xlp.hitb*}

test log-3 {a missing log fails} -body {
    rxmeasure::check_log [file join $work nothing run.log]
} -returnCodes error -match glob -result {*cannot read*}

test log-4 {the log check as a post script, on a bad and a good folder} -body {
    global env
    set env(SIGNOFF_DIR) [file join $cases missing_node]
    set bad [catch {exec tclsh [file join $root scripts check_log.tcl] 2>@1}]
    set env(SIGNOFF_DIR) $work
    set good [catch {exec tclsh [file join $root scripts check_log.tcl] 2>@1}]
    unset env(SIGNOFF_DIR)
    list $bad $good
} -result {1 0}

# thresholds

test ramp-1 {the trip point of a ramp is the input at the SAMPLE edge that flipped HIT} -body {
    set ramp [rxmeasure::read_table [file join $work ramp.dat]]
    set trip [rxmeasure::ramp_threshold [rxmeasure::column $ramp time] [rxmeasure::column $ramp vin] \
        [rxmeasure::column $ramp sample] [rxmeasure::column $ramp hitp] 1.2 1e-6 11e-6]
    expr {$trip >= 0.042 && $trip < 0.0423}
} -result 1

test ramp-2 {a latch output that never rises fails} -body {
    rxmeasure::ramp_threshold [rxmeasure::column $ramp time] [rxmeasure::column $ramp vin] \
        [rxmeasure::column $ramp sample] [rxmeasure::column $ramp hitp] 1.2 12e-6 22e-6
} -returnCodes error -match glob -result {*never rose*}

test ramp-3 {a latch output high before the ramp fails} -body {
    rxmeasure::ramp_threshold [rxmeasure::column $ramp time] [rxmeasure::column $ramp vin] \
        [rxmeasure::column $ramp sample] [rxmeasure::column $ramp hitp] 1.2 8e-6 11e-6
} -returnCodes error -match glob -result {*already high*}

test ramp-4 {a threshold below zero is found where the output falls on the other ramp} -body {
    set low [rxmeasure::read_table [file join $work ramp_low.dat]]
    set trip [rxmeasure::ramp_threshold [rxmeasure::column $low time] [rxmeasure::column $low vin] \
        [rxmeasure::column $low sample] [rxmeasure::column $low hitp] 1.2 1e-6 11e-6 12e-6 22e-6]
    expr {$trip >= -0.035 && $trip < -0.0347}
} -result 1

test ramp-5 {an output high on both ramps fails} -body {
    rxmeasure::ramp_threshold [rxmeasure::column $low time] [rxmeasure::column $low vin] \
        [rxmeasure::column $low sample] [rxmeasure::column $low hitp] 1.2 1e-6 11e-6 1e-6 11e-6
} -returnCodes error -match glob -result {*never fell*}

# command-line scripts

test figures-1 {the receiver figures of the synthetic run} -body {
    lassign [run_script rx_figures.tcl [file join $cases four_bits.txt] \
        bit_errors,delay,power,hit_setup,start_hits [file join $work four_bits.dat]] code output
    list $code [figure $output bit_errors] [near [figure $output delay_ns] 40 0.5] \
        [figure $output power_mw] [figure $output bus_tau_neg_ns] [figure $output hit_setup_ps] \
        [figure $output start_hits] [figure $output hitp_1ns_v]
} -result {0 0 1 0.2220 130.0 650 0 0.000}

test figures-7 {a latch that holds a hit at 1 ns is counted} -body {
    set folder [file join $work start_hit]
    file mkdir $folder
    file copy -force [file join $work run.log] $folder
    set in [open [file join $work four_bits.dat]]
    set out [open [file join $folder four_bits.dat] w]
    puts $out [gets $in]
    while {[gets $in line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] < 1e-6} {
            lset fields 9 1.2
        }
        puts $out [join $fields " "]
    }
    close $in
    close $out
    lassign [run_script rx_figures.tcl [file join $cases four_bits.txt] start_hits \
        [file join $folder four_bits.dat]] code output
    list $code [figure $output start_hits] [figure $output hitp_1ns_v] [figure $output hitn_1ns_v]
} -result {0 1 1.200 0.000}

test figures-8 {a run whose log names a node that does not exist fails the receiver figures} -body {
    set folder [file join $work bad_log]
    file mkdir $folder
    file copy -force [file join $work four_bits.dat] $folder
    file copy -force [file join $cases missing_node run.log] $folder
    lassign [run_script rx_figures.tcl [file join $cases four_bits.txt] bit_errors \
        [file join $folder four_bits.dat]] code output
    list $code [string match {*non-existent node*} $output]
} -result {1 1}

test figures-9 {a table without the latch outputs fails the setup figure} -body {
    set folder [file join $work no_hits]
    file mkdir $folder
    file copy -force [file join $work run.log] $folder
    set in [open [file join $work four_bits.dat]]
    set out [open [file join $folder four_bits.dat] w]
    while {[gets $in line] >= 0} {
        puts $out [join [lrange [regexp -all -inline {\S+} $line] 0 8] " "]
    }
    close $in
    close $out
    lassign [run_script rx_figures.tcl [file join $cases four_bits.txt] hit_setup \
        [file join $folder four_bits.dat]] code output
    list $code [string match {*no column sample*} $output]
} -result {1 1}

test figures-2 {a garbled table fails the receiver figures} -body {
    lassign [run_script rx_figures.tcl [file join $cases four_bits.txt] bit_errors \
        [file join $cases garbled.dat]] code output
    list $code [figure $output bit_errors]
} -result {1 {}}

test figures-3 {a missing table fails the receiver figures} -body {
    lindex [run_script rx_figures.tcl [file join $cases four_bits.txt] bit_errors \
        [file join $work nothing.dat]] 0
} -result 1

test figures-4 {a table that ends before the pattern fails} -body {
    lindex [run_script rx_figures.tcl [file join $cases four_bits.txt] bit_errors \
        [file join $cases short.dat]] 0
} -result 1

test figures-5 {an unknown figure name fails} -body {
    lindex [run_script rx_figures.tcl [file join $cases four_bits.txt] bit_error \
        [file join $work four_bits.dat]] 0
} -result 1

test figures-6 {no supply voltage fails} -body {
    unset env(SIGNOFF_VDD)
    catch {exec tclsh [file join $root scripts rx_figures.tcl] [file join $cases four_bits.txt] \
        bit_errors [file join $work four_bits.dat] 2>@1}
} -result 1

test threshold-1 {thresholds referred to the latch input with the follower gain} -body {
    lassign [run_script threshold_figures.tcl [file join $work ramp.dat] 1e-6 11e-6 12e-6 22e-6] code output
    list $code [figure $output gain_pos] [figure $output gain_neg] \
        [near [figure $output vth_pos_mv] 37.8 0.25] [near [figure $output vth_neg_mv] 27.0 0.25]
} -result {0 0.9000 0.9000 1 1}

test threshold-4 {a positive latch with its threshold below zero gives a negative figure} -body {
    lassign [run_script threshold_figures.tcl [file join $work ramp_low.dat] 1e-6 11e-6 12e-6 22e-6] code output
    list $code [near [figure $output vth_pos_mv] -31.5 0.25] [near [figure $output vth_neg_mv] 27.0 0.25]
} -result {0 1 1}

test threshold-3 {swapped ramp windows fail the thresholds} -body {
    lindex [run_script threshold_figures.tcl [file join $work ramp.dat] 12e-6 22e-6 1e-6 11e-6] 0
} -result 1

test threshold-2 {a missing table fails the thresholds} -body {
    lindex [run_script threshold_figures.tcl [file join $work nothing.dat] 1e-6 11e-6 12e-6 22e-6] 0
} -result 1

test threshold-5 {a bench without the negative latch gives the positive threshold alone} -body {
    lassign [run_script threshold_figures.tcl [file join $work ramp.dat] 1e-6 11e-6 - -] code output
    list $code [near [figure $output vth_pos_mv] 37.8 0.25] [figure $output vth_neg_mv]
} -result {0 1 {}}

test threshold-6 {a bench without the positive latch gives the negative threshold alone} -body {
    lassign [run_script threshold_figures.tcl [file join $work ramp.dat] - - 12e-6 22e-6] code output
    list $code [figure $output vth_pos_mv] [near [figure $output vth_neg_mv] 27.0 0.25]
} -result {0 {} 1}

test threshold-7 {both ramps left out fail} -body {
    lindex [run_script threshold_figures.tcl [file join $work ramp.dat] - - - -] 0
} -result 1

# sensitivity bench

proc run_sensitivity {folder} {
    global root env
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root scripts sensitivity_figures.tcl] 1e-6 11e-6 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $code $output]
}

test sensitivity-1 {threshold shifts of 10 mV up and down, referred with the follower gain} -body {
    lassign [run_sensitivity [file join $work sensitivity]] code output
    list $code [near [figure $output vth_nominal_mv] 37.8 0.25] \
        [near [figure $output shift_up_mv] 9.0 0.5] [near [figure $output shift_down_mv] -9.0 0.5]
} -result {0 1 1 1}

test sensitivity-2 {a folder without the nominal run fails} -body {
    set folder [file join $work sensitivity_no_nominal]
    file mkdir $folder
    file copy -force [file join $work sensitivity sens_up] $folder
    lindex [run_sensitivity $folder] 0
} -result 1

test sensitivity-3 {a garbled device run fails} -body {
    set folder [file join $work sensitivity_garbled]
    file mkdir $folder
    file copy -force [file join $work sensitivity sens_nominal] $folder
    file copy -force [file join $cases garbled.dat] [file join $folder sens_bad]
    lindex [run_sensitivity $folder] 0
} -result 1

# gate offset copies for the sensitivity bench

test offset-1 {each named device gets a gate source set by its own parameter} -body {
    set out [file join $work offset.spice]
    exec tclsh [file join $root scripts offset_cells.tcl] [file join $cases offset_cell.spice] \
        pair pair_offset $out XM1 XP1
    set handle [open $out]
    set text [read $handle]
    close $handle
    list [regexp -line {^\.subckt pair_offset A B OUT VDD VSS$} $text] \
        [regexp -line {^XM1 OUT A_os_xm1 T VSS sg13_lv_nmos w=1u l=1u$} $text] \
        [regexp -line {^VOS_xm1 A_os_xm1 A \{os_xm1\}$} $text] \
        [regexp -line {^XM2 VDD B T VSS sg13_lv_nmos w=1u l=1u$} $text] \
        [regexp -line {^VOS_xp1 VSS_os_xp1 VSS \{os_xp1\}$} $text] \
        [regexp -line {^\.ends pair_offset$} $text]
} -result {1 1 1 1 1 1}

test offset-2 {a device that is not in the cell fails} -body {
    catch {exec tclsh [file join $root scripts offset_cells.tcl] [file join $cases offset_cell.spice] \
        pair pair_offset [file join $work offset_bad.spice] XM9 2>@1}
} -result 1

# planted faults

test fault-1 {the committed DAC-side patch is what its generator writes from the committed cells} -body {
    set out [file join $work dac_on_inp_side.patch]
    exec tclsh [file join $root tests faults make_dac_on_inp_side.tcl] $out
    set handle [open $out]
    set written [read $handle]
    close $handle
    set handle [open [file join $root tests faults dac_on_inp_side.patch]]
    set committed [read $handle]
    close $handle
    expr {$written eq $committed}
} -result 1

# CPU account

test cpu-1 {iterations and CPU seconds per simulated microsecond, samples of a corner together} -body {
    lassign [run_script cpu_account.tcl [file join $cases cpu_runs]] code output
    list $code [regexp -line {^prbs +tt +1 +2.00 +10000 +40.0 +20.00 +20000 +40.0$} $output] \
        [regexp -line {^threshold +ss_cold +2 +1.00 +4000 +12.0 +12.00 +2000 +6.0$} $output] \
        [regexp -line {^prbs +0.7 +28 +inside$} $output] \
        [regexp -line {^threshold +0.2 +60 +inside$} $output] \
        [regexp -line {^total +0.9 +228 +inside$} $output] \
        [regexp -line {^ngspice CPU, all runs: 0.9 minutes$} $output]
} -result {0 1 1 1 1 1 1}

test cpu-5 {a bench over its line, beside one inside it} -body {
    lassign [run_script cpu_account.tcl [file join $cases cpu_over]] code output
    list $code [regexp -line {^prbs +29.0 +28 +over$} $output] \
        [regexp -line {^cmtone +10.0 +14 +inside$} $output] \
        [regexp -line {^total +39.0 +228 +inside$} $output]
} -result {0 1 1 1}

test cpu-6 {every run under a labelled folder counts as that bench} -body {
    lassign [run_script cpu_account.tcl faults=[file join $cases cpu_runs]] code output
    list $code [regexp -line {^faults +0.9 +30 +inside$} $output] [regexp -line {^prbs } $output]
} -result {0 1 0}

test cpu-8 {a sign-off log beside the faults' runs is not a run of its own} -body {
    lassign [run_script cpu_account.tcl faults=[file join $cases cpu_faults]] code output
    list $code [regexp -line {^faults +tt +1 +0.50 +6000 +9.0 +18.00 +3000 +9.0$} $output] \
        [regexp -line {^faults +0.1 +30 +inside$} $output]
} -result {0 1 1}

test cpu-7 {a bench with no line in the budget fails} -body {
    lassign [run_script cpu_account.tcl [file join $cases cpu_unbudgeted]] code output
    list $code [string match {*no line in the budget for stress*} $output]
} -result {1 1}

test cpu-2 {a log without rusage lines fails} -body {
    lassign [run_script cpu_account.tcl [file join $cases cpu_no_usage]] code output
    list $code [string match {*no 'Transient iterations' line*} $output]
} -result {1 1}

test cpu-3 {a garbled iteration count fails} -body {
    lindex [run_script cpu_account.tcl [file join $cases cpu_garbled]] 0
} -result 1

test cpu-4 {a missing folder fails} -body {
    lindex [run_script cpu_account.tcl [file join $work nothing]] 0
} -result 1

# generated patterns

test pattern-1 {the committed patterns are those the generator writes} -body {
    set fresh [file join $work patterns]
    exec tclsh [file join $root scripts gen_pattern.tcl] $fresh
    set differ {}
    foreach path [lsort [glob [file join $fresh *]]] {
        set name [file tail $path]
        set channel [open $path]
        set new [read $channel]
        close $channel
        set channel [open [file join $root benches patterns $name]]
        set old [read $channel]
        close $channel
        if {$new ne $old} { lappend differ $name }
    }
    set differ
} -result {}

test pattern-3 {the tone pattern puts both polarities on both tone peaks and both zero crossings} -body {
    set pattern [rxmeasure::read_pattern [file join $root benches patterns cmtone.txt]]
    set first [lindex [dict get $pattern edges] 0]
    set seen {}
    foreach pulse [dict get $pattern pulses] {
        lassign $pulse start polarity
        # tone phase in degrees, peak on the first bit edge
        set phase [expr {fmod(90.0 + 0.36 * ($start - $first), 360.0)}]
        set quadrant [expr {int(round($phase / 90.0)) % 4}]
        if {abs($phase - 90.0 * round($phase / 90.0)) > 10.0} {
            error "pulse at $start ns sits at $phase degrees"
        }
        lappend seen "$polarity@[expr {$quadrant * 90}]"
    }
    lsort -unique $seen
} -result {-1@0 -1@180 -1@270 -1@90 1@0 1@180 1@270 1@90}

test pattern-4 {a charged pattern starts at the dense-traffic baseline before its first pulse} -body {
    set channel [open [file join $root benches patterns pattern8.inc]]
    set text [read $channel]
    close $channel
    regexp -line {^\.ic v\(padh\)=(\S+) v\(padl\)=(\S+)$} $text -> high low
    # negative pulse first, at 300 ns: 0.167 V between the pads by the impulse model of 130 ns
    # and 35 ns pulses of 2.2 V every 500 ns behind 3.25 us
    set level [expr {($high - $low) * exp(-300.0 / 3250.0)}]
    list [near $level 0.167 0.002] [expr {$high > 0 && $low < 0}]
} -result {1 1}

test pattern-2 {the 32-bit pattern has eight pulses of each polarity on eight phases} -body {
    set pattern [rxmeasure::read_pattern [file join $root benches patterns prbs32.txt]]
    set phases(1) {}
    set phases(-1) {}
    foreach pulse [dict get $pattern pulses] {
        lassign $pulse start polarity
        lappend phases($polarity) [expr {fmod($start, 25.0)}]
    }
    list [llength $phases(1)] [llength [lsort -unique $phases(1)]] \
        [llength $phases(-1)] [llength [lsort -unique $phases(-1)]]
} -result {8 8 8 8}

# figures of the design-review records
source [file join $root tests records.tcl]

file delete -force $work
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
puts "$passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
