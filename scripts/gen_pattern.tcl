#!/usr/bin/env tclsh
# Bench bus patterns: switch controls of the three-switch transmitter and the bit list.
#
# Usage: tclsh scripts/gen_pattern.tcl OUTDIR
# Writes OUTDIR/NAME.inc (PWL controls and bus levels for the deck) and OUTDIR/NAME.txt
# (bits, edges and pulse starts for scripts/rx_figures.tcl) for every pattern below.

# transmitter and line
set r_line   60.0
set r_switch 10.0
set c_fly    1e-9
set v_peak   2.2
set ramp_ns  4.0
# share of the ideal peak left by the 4 ns switch ramps (bus alone into the pads' strings)
set edge_share_discharge 0.9178
set edge_share_charge    0.9750

# sampling grid: CLK edges every 25 ns, bits start on a CLK edge
set sample_ns 25.0
set lead_ns   300.0

# name bits idle rate_mbps placement start
# A dot in the bits is a pause of half a bit, which moves the later edges by a quarter period
# of the 1 MHz tone. A charged start puts the coupling capacitors at the dense-traffic baseline.
set patterns {
    prbs32    11111000110111010100001001011001 1 2 rotate empty
    prbs32_5m 11111000110111010100001001011001 1 5 rotate empty
    pattern8  01011001                         1 2 worst  charged
    stress    01010101010101010101000          1 2 rotate empty
    cmtone    01101.01101                      1 2 rotate charged
    dense     0101010101010101010101010101010101010101 1 2 rotate empty
}

# coupling: 50 pF into the 65 kOhm string of each wire
set tau_coupling_ns 3250.0

# worst placement: positive pulses cross the nominal code-8 threshold this long after SAMPLE
# rises, with the pulse start to crossing delay and the CLK to SAMPLE delay of the tt receiver
set worst_after_ns 0.6
set cross_ns       1.3
set clk2sample_ns  0.6

proc fmt {x} { return [format %.6g $x] }
proc ns {x} { return [string trimright [string trimright [format %.4f $x] 0] .] }

proc pwl_add {listName t0 t1} {
    upvar $listName points
    global ramp_ns
    lappend points [ns $t0]n 0 [ns [expr {$t0 + $ramp_ns}]]n 1 \
        [ns $t1]n 1 [ns [expr {$t1 + $ramp_ns}]]n 0
}

# Dense-traffic baseline: differential pad voltage just before a pulse of each polarity, with
# alternating bits at the pattern's rate. Each pulse moves the coupling capacitors by its area
# over the coupling time constant (v_peak times its decay time), and they relax towards zero
# between pulses. The level moves by under 1% for a 10% change of the string resistance.
proc dense_baseline {bit_ns tau_ch_ns tau_dis_ns} {
    global v_peak tau_coupling_ns
    set step_pos [expr {$v_peak * $tau_dis_ns / $tau_coupling_ns}]
    set step_neg [expr {$v_peak * $tau_ch_ns / $tau_coupling_ns}]
    set decay [expr {exp(-$bit_ns / $tau_coupling_ns)}]
    set before_pos [expr {($step_neg * $decay - $step_pos * $decay * $decay) / (1.0 - $decay * $decay)}]
    set before_neg [expr {($before_pos - $step_pos) * $decay}]
    return [list $before_pos $before_neg]
}

proc generate {outdir name bits idle rate placement start_kind} {
    global r_line r_switch c_fly v_peak ramp_ns sample_ns lead_ns tau_coupling_ns
    global edge_share_discharge edge_share_charge
    global worst_after_ns cross_ns clk2sample_ns

    set bit_ns [expr {1000.0 / $rate}]
    set tau_ch_ns  [expr {($r_line + $r_switch / 2.0) * 2.0 * $c_fly * 1e9}]
    set tau_dis_ns [expr {($r_line + $r_switch) * $c_fly / 2.0 * 1e9}]

    # state lengths inside one bit, leaving room for the latest pulse start
    set charge_ns    [expr {$bit_ns - 60.0}]
    set discharge_ns [expr {$bit_ns / 2.0}]
    set refresh_at   [expr {$discharge_ns + 20.0}]
    set refresh_ns   [expr {$bit_ns - $refresh_at - 40.0 - $ramp_ns}]

    # bus level: the discharge excess over the bus gives v_peak
    set dv_charge [expr {$v_peak / $edge_share_charge * ($r_line + $r_switch / 2.0) / $r_line}]
    set left [expr {exp(-$charge_ns / $tau_ch_ns)}]
    set vs [expr {$v_peak / $edge_share_discharge * ($r_line + $r_switch) / $r_line \
        + 2.0 * $dv_charge * $left}]
    set vref [expr {$vs - $dv_charge}]

    set ch {0 0}
    set fs {0 0}
    set rf {0 0}
    pwl_add rf 10.0 240.0

    set edges {}
    set pulses {}
    set count(1) 0
    set count(-1) 0
    set previous $idle
    set index 0
    set pause_ns 0.0
    set bit_list {}
    foreach bit [split $bits ""] {
        if {$bit eq "."} {
            set pause_ns [expr {$pause_ns + $bit_ns / 2.0}]
            continue
        }
        lappend bit_list $bit
        set edge [expr {$lead_ns + $index * $bit_ns + $pause_ns}]
        lappend edges [ns $edge]
        if {$bit != $previous} {
            set polarity [expr {$bit ? 1 : -1}]
            set k $count($polarity)
            incr count($polarity)
            if {$placement eq "worst" && $polarity == 1} {
                set start [expr {$edge + $clk2sample_ns + $worst_after_ns - $cross_ns}]
            } else {
                set start [expr {$edge + ($k % 8) * $sample_ns / 8.0}]
            }
            if {$polarity == 1} {
                pwl_add fs $start [expr {$start + $discharge_ns}]
                pwl_add rf [expr {$start + $refresh_at}] [expr {$start + $refresh_at + $refresh_ns}]
            } else {
                pwl_add ch $start [expr {$start + $charge_ns}]
            }
            lappend pulses [list [ns $start] $polarity $index]
        }
        set previous $bit
        incr index
    }
    # runs end 25 ns after the last RXD sample
    set stop [expr {[lindex $edges end] + 0.6 * $bit_ns + 25.0}]

    # charged start: the baseline that dense traffic leaves before the first pulse, taken back
    # to time zero
    set start_line ""
    if {$start_kind eq "charged"} {
        lassign [lindex $pulses 0] first_start first_polarity
        lassign [dense_baseline $bit_ns $tau_ch_ns $tau_dis_ns] before_pos before_neg
        set level [expr {$first_polarity > 0 ? $before_pos : $before_neg}]
        set pad [expr {$level * exp($first_start / $tau_coupling_ns)}]
        set start_line ".ic v(padh)=[fmt [expr {$pad / 2.0}]] v(padl)=[fmt [expr {-$pad / 2.0}]]"
    } elseif {$start_kind ne "empty"} {
        error "pattern $name: unknown start $start_kind"
    }

    set inc [open [file join $outdir $name.inc] w]
    puts $inc "* Generated by scripts/gen_pattern.tcl (pattern $name); do not edit"
    puts $inc "* bits $bits after idle $idle, [fmt $rate] Mbps, placement $placement, start $start_kind"
    puts $inc ".param vs_bus=[fmt $vs] vref_fly=[fmt $vref] tfirst=[ns $lead_ns]n tstop=[ns $stop]n"
    if {$start_line ne ""} {
        puts $inc "* coupling capacitors at the dense-traffic baseline (pads [fmt $pad] V apart)"
        puts $inc $start_line
    }
    puts $inc "VCH ctl_ch 0 PWL([join $ch { }])"
    puts $inc "VFS ctl_fs 0 PWL([join $fs { }])"
    puts $inc "VRF ctl_rf 0 PWL([join $rf { }])"
    close $inc

    set txt [open [file join $outdir $name.txt] w]
    puts $txt "# Generated by scripts/gen_pattern.tcl (pattern $name); do not edit"
    puts $txt "name $name"
    puts $txt "bit_ns [fmt $bit_ns]"
    puts $txt "sample_after_ns [fmt [expr {0.6 * $bit_ns}]]"
    puts $txt "stop_ns [ns $stop]"
    puts $txt "tau_charge_ns [fmt $tau_ch_ns]"
    puts $txt "tau_discharge_ns [fmt $tau_dis_ns]"
    puts $txt "bits {$bit_list}"
    puts $txt "edges {$edges}"
    puts $txt "pulses {$pulses}"
    close $txt
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/gen_pattern.tcl OUTDIR"
    exit 2
}
set outdir [lindex $argv 0]
file mkdir $outdir
foreach {name bits idle rate placement start_kind} $patterns {
    generate $outdir $name $bits $idle $rate $placement $start_kind
}
