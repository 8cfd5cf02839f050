#!/usr/bin/env tclsh
# Loop bench outside signoff

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/looprun.tcl RUNDIR CORNER ?loop options?"
    exit 2
}
set rundir [file normalize [lindex $argv 0]]
set corner [lindex $argv 1]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corners.tcl]

# stand in for what signoff sets
file mkdir $rundir
lassign [write_header $corner [file join $rundir header.spice]] vdd vddd
set temp [lindex $::corners($corner) 5]
set cells [open [file join $rundir cells.spice] w]
foreach path [lsort [glob [file join $root circuits *.spice]]] {
    if {[file tail $path] eq "yardsynth.spice"} continue
    set in [open $path]
    puts $cells [read $in]
    close $in
}
close $cells
array set ::env [list SIGNOFF_HEADER [file join $rundir header.spice] SIGNOFF_NETLIST [file join $rundir cells.spice] \
    SIGNOFF_DIR $rundir SIGNOFF_VDD $vdd SIGNOFF_VDDD $vddd SIGNOFF_TEMP $temp SIGNOFF_CORNER $corner]

# run the loop bench
puts "looprun: $corner in $rundir"
cd $root
exec tclsh [file join $root scripts loop.tcl] {*}[lrange $argv 2 end] >@stdout 2>@stderr
