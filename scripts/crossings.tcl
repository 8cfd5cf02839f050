#!/usr/bin/env tclsh
# Block benches at the corner crossings

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2

# shortest bench of each block, cheapest first
set benches {loopfilter bias regulator ring pfd comparator prescaler outbuf refbuf chargepump sampler dtc counters}
set crossings {slow_cold fast_hot ss_bcs ff_wcs fast_hot_high}
set rundir [file join $root build crossings]

# test frequency of the dividers, 110% of the ring's top at each crossing (benches/ring.sp there)
# The decks pick it from the supply, which does not tell these crossings apart, so a copy of each deck gets it written in.
array set topfreq {
    slow_cold 4.37e9
    fast_hot 6.32e9
    ss_bcs 6.46e9
    ff_wcs 4.42e9
    fast_hot_high 6.39e9
}
set retuned {prescaler counters}

# take a subset from the command line
foreach {option value} $argv {
    switch -- $option {
        -benches { set benches $value }
        -crossings { set crossings $value }
        -dir { set rundir [file normalize $value] }
        default {
            puts stderr "usage: tclsh scripts/crossings.tcl ?-benches LIST? ?-crossings LIST? ?-dir DIR?"
            exit 2
        }
    }
}

# CPU seconds of the finished children, from /proc because Tcl has no rusage
proc child_cpu {} {
    set in [open /proc/self/stat]
    set stat [read $in]
    close $in
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

file mkdir $rundir
set summary [open [file join $rundir summary.txt] w]
set failures 0

# run each bench at each crossing, one ngspice at a time
foreach bench $benches {
    foreach crossing $crossings {
        set dir [file join $rundir $bench-$crossing]
        puts "crossings: $bench at $crossing"
        flush stdout
        set deck benches/blocks/$bench.sp
        if {$bench in $retuned} {
            file mkdir $dir
            set in [open $deck]
            set text [read $in]
            close $in
            set frequency $topfreq($crossing)
            set deck [file join $dir $bench.sp]
            set out [open $deck w]
            puts -nonewline $out [string map [list 4.06e9 $frequency 5.02e9 $frequency 6.25e9 $frequency] $text]
            close $out
            puts "crossings: $bench driven at $frequency Hz"
        }
        set before [child_cpu]
        set status ok
        if {[catch {exec tclsh scripts/blocksim.tcl $deck $crossing $dir 2>@1} output]} {
            set status failed
            incr failures
        }
        set cpu [format %.1f [expr {[child_cpu] - $before}]]
        set out [open [file join $dir figures.txt] w]
        puts $out $output
        close $out
        puts $summary "== $bench $crossing $status cpu_s=$cpu"
        foreach line [split $output \n] {
            if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=} $line]} { puts $summary "  [string trim $line]" }
        }
        flush $summary
        puts "crossings: $bench at $crossing $status, $cpu CPU s"
    }
}
close $summary

puts "crossings: done, $failures runs reported an error"
exit [expr {$failures > 0}]
