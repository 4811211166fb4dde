#!/usr/bin/env tclsh
# Synthetic waveforms with known answers, written at test time: tclsh make_cases.tcl OUTDIR

set here [lindex $argv 0]
file mkdir $here

# Receiver run on the pattern of four_bits.txt (bits 1 0 1 1 after idle 1): bus pulses with
# 35 and 130 ns decay, RXD following each pulse 40 ns after the 50% point of its leading edge.
proc bus {t} {
    set v 2.7
    foreach {start polarity tau} {500e-9 -1 130e-9 1000e-9 1 35e-9} {
        if {$t >= $start} {
            set rise [expr {min(1.0, ($t - $start) / 4e-9)}]
            set decay [expr {$t - $start > 4e-9 ? exp(-($t - $start - 4e-9) / $tau) : 1.0}]
            set v [expr {$v + $polarity * 2.2 * $rise * $decay}]
        }
    }
    return $v
}
# 50% points at start + 2 ns; RXD edges 40 ns later, 200 ps long
proc rxd {t} {
    set fall [expr {500e-9 + 2e-9 + 40e-9}]
    set rise [expr {1000e-9 + 2e-9 + 40e-9}]
    set v 1.2
    if {$t > $fall - 0.1e-9} { set v [expr {1.2 * max(0.0, 1.0 - ($t - $fall + 0.1e-9) / 0.2e-9)}] }
    if {$t > $rise - 0.1e-9} { set v [expr {1.2 * min(1.0, ($t - $rise + 0.1e-9) / 0.2e-9)}] }
    return $v
}
# Latch outputs of the same run on a 0.5 ns grid. SAMPLE crosses half the supply at 50 ns + k x 25 ns
# and STROBE 3 ns later. hitn rises from 501 to 502 ns and falls from 1001 to 1002.5 ns, hitp
# rises from 1001 to 1002 ns. Ahead of their STROBE: 1.1 ns (hitn set at 90%), 1.1 ns (hitp set)
# and 0.65 ns (hitn clear at 10%).
proc edge {t from to} {
    return [expr {min(1.0, max(0.0, ($t - $from) / ($to - $from)))}]
}
proc periodic {t centre} {
    set phase [expr {fmod($t - $centre + 1000e-9, 25e-9)}]
    if {$t < $centre - 0.5e-9} { return 0.0 }
    if {$phase <= 0.5e-9} { return [expr {1.2 * ($phase + 0.5e-9) / 1e-9}] }
    if {$phase < 1.5e-9} { return 1.2 }
    if {$phase < 2.5e-9} { return [expr {1.2 * (2.5e-9 - $phase) / 1e-9}] }
    if {$phase > 24.5e-9} { return [expr {1.2 * ($phase - 24.5e-9) / 1e-9}] }
    return 0.0
}
proc sample {t} { return [periodic $t 50e-9] }
proc strobe {t} { return [periodic $t 53e-9] }
proc hitp {t} { return [expr {1.2 * [edge $t 1001e-9 1002e-9]}] }
proc hitn {t} { return [expr {1.2 * ([edge $t 501e-9 502e-9] - [edge $t 1001e-9 1002.5e-9])}] }

set table [open [file join $here four_bits.dat] w]
puts $table " time vbus rxd vdd33 i33 vdd12 i12 vib iib hitp hitn sample strobe"
for {set i 0} {$i <= 4400} {incr i} {
    set t [expr {$i * 0.5e-9}]
    # 3.3 V at 30 uA, 1.2 V at 100 uA, 0.6 V at 5 uA: 99 + 120 + 3 = 222 uW
    puts $table [format "%.6e %.6f %.6f 3.3 -30e-6 1.2 -100e-6 0.6 -5e-6 %.4f %.4f %.4f %.4f" $t \
        [bus $t] [rxd $t] [hitp $t] [hitn $t] [sample $t] [strobe $t]]
}
close $table

# Threshold ramps: vin from 0 to 100 mV over 1 to 11 us and from 0 to -100 mV over 12 to 22 us,
# SAMPLE every 25 ns; hitp rises after the first SAMPLE at which vin exceeds 42 mV, hitn after
# the first at which it is below -30 mV. The follower output is 0.9 vin + 5 mV.
proc ramp {t} {
    if {$t < 1e-6} { return 0.0 }
    if {$t < 11e-6} { return [expr {0.1 * ($t - 1e-6) / 10e-6}] }
    if {$t < 12e-6} { return 0.0 }
    if {$t < 22e-6} { return [expr {-0.1 * ($t - 12e-6) / 10e-6}] }
    return 0.0
}
# ramp.dat as above; ramp_low.dat with the positive latch's threshold at -35 mV, so that hitp is
# high from the start of the positive ramp and falls on the negative one
# sensitivity/sens_*: the same ramps with the positive threshold at 42 mV, 10 mV above and 10 mV
# below it
file mkdir [file join $here sensitivity]
foreach {name trip_pos} {ramp.dat 0.042 ramp_low.dat -0.035 sensitivity/sens_nominal 0.042
    sensitivity/sens_up 0.052 sensitivity/sens_down 0.032} {
    set table [open [file join $here $name] w]
    puts $table " time vin vout sample hitp hitn"
    set hitp 0
    set hitn 0
    for {set i 0} {$i <= 22600} {incr i} {
        set t [expr {$i * 1e-9}]
        set vin [ramp $t]
        set phase [expr {fmod($t, 25e-9)}]
        set sample [expr {$phase > 0.5e-9 && $phase < 4.5e-9 ? 1.2 : 0.0}]
        if {$phase > 2.5e-9 && $phase < 3.5e-9} {
            set at_edge [ramp [expr {$t - $phase + 0.5e-9}]]
            set hitp [expr {$at_edge > $trip_pos}]
            set hitn [expr {$at_edge < -0.030}]
        }
        puts $table [format "%.6e %.6f %.6f %.2f %.2f %.2f" $t $vin [expr {0.9 * $vin + 0.005}] \
            $sample [expr {1.2 * $hitp}] [expr {1.2 * $hitn}]]
    }
    close $table
}

# logs of finished ngspice runs beside the tables
foreach folder [list $here [file join $here sensitivity]] {
    set log [open [file join $folder run.log] w]
    puts $log "Transient iterations = 1000\nTotal analysis time (seconds) = 1.0"
    close $log
}
