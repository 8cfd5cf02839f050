# Bench procedures shared by the model and loop benches
# The sourcing script sets bench to its own name before it sources this file.

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc envget {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    fail "$name is not set"
}

# read -key value options over their defaults
proc read_options {defaults arguments} {
    set options $defaults
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} { fail "unknown option -$key" }
        dict set options $key $value
    }
    return $options
}

# corner, supplies and run folder from signoff's environment
proc read_environment {} {
    global root python header netlist rundir vdd vddd temp corner
    set root [pwd]
    set python [file join $root build venv bin python]
    if {![file executable $python]} { fail "no project Python at $python, run make setup" }
    set header [envget SIGNOFF_HEADER]
    set netlist [envget SIGNOFF_NETLIST]
    set rundir [file normalize [envget SIGNOFF_DIR]]
    set vdd [envget SIGNOFF_VDD]
    set vddd [envget SIGNOFF_VDDD]
    set temp [envget SIGNOFF_TEMP]
    set corner [envget SIGNOFF_CORNER typical]
    foreach path [list $header $netlist] {
        if {![file exists $path]} { fail "missing $path" }
    }
    file mkdir $rundir
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit [file join $rundir .spiceinit]
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OPENBLAS_NUM_THREADS) 1
}

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# write a deck with the corner's models, the netlist and the kit's cells after its title
proc deck_file {name title body} {
    global header netlist rundir
    set deck [open [file join $rundir $name.sp] w]
    puts $deck $title
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    puts $deck $body
    close $deck
}

# fill a deck template's @NAME@ fields and write it as a deck
# The template's first line is the deck's title. A field left unfilled fails the bench.
proc template_deck {name template map} {
    set text [string map $map [slurp $template]]
    if {[regexp {@[A-Z0-9]+@} $text missing]} { fail "[file tail $template]: $missing is not filled" }
    set lines [split $text \n]
    deck_file $name [lindex $lines 0] [join [lrange $lines 1 end] \n]
}

# fill a part of a deck from its file
proc template_part {template map} {
    return [string trimright [string map $map [slurp $template]] \n]
}

# scheduling priority of the runs, raised by a bench off the longest chain
set niceness 0

# run ngspice on a deck in the background, at the bench's niceness unless given
# The shell's times builtin gives each run's own CPU time, which the machine's load does not inflate.
proc start_run {name {nice ""}} {
    global rundir niceness
    if {$nice eq ""} { set nice $niceness }
    return [list $name [open "|sh -c {cd $rundir && nice -n $nice ngspice -b $name.sp > $name.log 2> $name.progress; echo \$?; times}" r]]
}

proc cpu_seconds {output} {
    set children [lindex [split [string trim $output] \n] end]
    set total 0.0
    foreach field $children {
        if {![regexp {^(\d+)m([0-9.]+)s$} $field -> minutes seconds]} { fail "cannot read CPU time from '$children'" }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# A singular-matrix warning is not taken as a failure, because the bias prints it during gmin
# stepping at the fast corner and recovers. A run that does not recover leaves no data, which
# fails the measurement. A bench can define its own run_failed after sourcing this file.
proc run_failed {name status log progress} {
    return [expr {$status ne "0" || [regexp -nocase {\nerror|timestep too small|simulation interrupted|error on line|run simulation\(s\) aborted} "$log\n$progress"]}]
}

# wait for a run, count its CPU time and return its log, CPU seconds and exit status
proc finish_run {run {check 1}} {
    global rundir cpu_total
    lassign $run name channel
    set output [read $channel]
    catch {close $channel}
    set status [lindex [split [string trim $output] \n] 0]
    set seconds [cpu_seconds $output]
    set cpu_total [expr {$cpu_total + $seconds}]
    set log [slurp [file join $rundir $name.log]]
    set progress [slurp [file join $rundir $name.progress]]
    puts "$::bench: $name took [format %.0f $seconds] CPU s"
    if {$check && [run_failed $name $status $log $progress]} {
        fail "ngspice failed on $name, see $rundir/$name.log"
    }
    return [list $log $seconds $status]
}

proc run_now {name} {
    return [finish_run [start_run $name]]
}

# run decks, at most limit at a time (run_limit unless given)
proc run_decks {names {limit ""}} {
    if {$limit eq ""} { set limit $::run_limit }
    set waiting $names
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < $limit} {
            lappend running [start_run [lindex $waiting 0]]
            set waiting [lrange $waiting 1 end]
        }
        finish_run [lindex $running 0]
        set running [lrange $running 1 end]
    }
}

# read name = number figures from a log
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc need {values keys where} {
    foreach key $keys {
        if {![dict exists $values $key]} { fail "$where gave no $key" }
    }
}

set cpu_total 0.0
set run_limit 2
