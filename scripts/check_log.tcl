#!/usr/bin/env tclsh
# Fails a run whose ngspice log shows a .nodeset, .ic or probe on a node that does not exist.
#
# Usage: tclsh scripts/check_log.tcl [LOG]   (default run.log in $SIGNOFF_DIR)

source [file join [file dirname [info script]] rxmeasure.tcl]

if {[llength $argv] > 1} {
    puts stderr "check_log: usage: check_log.tcl \[LOG\]"
    exit 1
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "check_log: no log named and SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {rxmeasure::check_log $path} message]} {
    puts stderr "check_log: $message"
    exit 1
}
