#!/usr/bin/env tclsh
# Block bench runner for design work

proc usage {} {
    puts stderr "usage: tclsh scripts/blocksim.tcl DECK CORNER RUNDIR"
    exit 2
}
if {[llength $argv] != 3} usage
lassign $argv deck corner rundir

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk $::env(PDK_ROOT)/ihp-sg13g2

source [file join [file dirname [info script]] corners.tcl]
if {![info exists corners($corner)]} {
    puts stderr "blocksim: unknown corner $corner"
    exit 2
}

# write the deck
file mkdir $rundir
write_header $corner [file join $rundir header.spice]
set in [open $deck]
set lines [split [read $in] \n]
close $in
set out [open [file join $rundir run.sp] w]
puts $out [lindex $lines 0]
puts $out ".include [file join $rundir header.spice]"
puts $out ".include $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
foreach f [lsort [glob -nocomplain [file join $root circuits *.spice]]] {
    if {[file tail $f] ne "yardsynth.spice"} { puts $out ".include $f" }
}
foreach line [lrange $lines 1 end] {
    puts $out [string map [list {$ROOT} $root] $line]
}
close $out
file copy -force $pdk/libs.tech/ngspice/.spiceinit [file join $rundir .spiceinit]

# run ngspice
puts "blocksim: $deck at $corner in $rundir"
cd $rundir
set ::env(PDK) ihp-sg13g2
if {[catch {exec ngspice -b run.sp > run.log 2>@1} err]} {
    puts stderr "blocksim: ngspice failed, see $rundir/run.log"
}
set log [open run.log]
set text [read $log]
close $log
foreach line [split $text \n] {
    if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+0-9.eE]+} $line]} { puts $line }
}
if {[regexp -nocase {error|singular|timestep too small} $text]} {
    puts stderr "blocksim: the log reports an error"
    exit 1
}
