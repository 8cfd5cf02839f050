#!/usr/bin/env tclsh
# Behavioural loop at typical

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/behavioural.tcl RUNDIR"
    exit 2
}
set rundir [file normalize [lindex $argv 0]]
source [file join [file dirname [info script]] corners.tcl]

# stand in for what signoff sets
file mkdir $rundir
lassign [write_header typical [file join $rundir header.spice]] vdd vddd
set empty [open [file join $rundir cells.spice] w]
puts $empty "* no transistor cells"
close $empty
array set ::env [list SIGNOFF_HEADER [file join $rundir header.spice] SIGNOFF_NETLIST [file join $rundir cells.spice] \
    SIGNOFF_DIR $rundir SIGNOFF_VDD $vdd SIGNOFF_VDDD $vddd SIGNOFF_CORNER typical]

# run the loop bench on stand-ins
puts "behavioural: running in $rundir"
exec tclsh [file join [file dirname [info script]] loop.tcl] -mode behavioural -settle 400 -cycles 32 -stepcycles 48 >@stdout 2>@stderr
