#!/usr/bin/env tclsh
# Logic bench and reset test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set python [file join $root build venv bin python]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set rundir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set rundir [file join $root build logic]
}
file mkdir $rundir

# Bound the simulation's memory, because a runaway plant loop once took 23 GB
set memory_kb 3145728

proc fail {text} {
    puts stderr "run: $text"
    exit 1
}

proc need {tool} {
    if {[auto_execok $tool] eq ""} { fail "missing tool: $tool" }
}

proc run_logic {cases} {
    global python
    need iverilog
    need vvp
    if {![file executable $python]} { fail "no Python environment at $python (make setup)" }
    if {[catch {exec $python [file join tb logic_runner.py] {*}$cases >@stdout 2>@stderr} message]} {
        fail "logic bench did not run: $message"
    }
}

proc run_reset {} {
    global rundir memory_kb
    need iverilog
    need vvp
    set image [file join $rundir reset.vvp]
    set sources [lsort [glob [file join rtl *.sv]]]
    puts "reset: compiling [llength $sources] sources"
    if {[catch {exec iverilog -g2012 -o $image -s reset_test [file join tb reset_test.sv] {*}$sources 2>@stderr} message]} {
        fail "compile failed: $message"
    }
    puts "reset: running"
    if {[catch {exec sh -c "ulimit -v $memory_kb && exec vvp -n \"\$0\"" $image 2>@stderr} output]} {
        fail "simulation failed: $output"
    }
    puts $output
    if {![regexp {reset_unknowns = \d+} $output]} { fail "no reset_unknowns figure" }
}

set mode [lindex $argv 0]
set rest [lrange $argv 1 end]

switch -- $mode {
    logic { run_logic $rest }
    reset { run_reset }
    all {
        run_reset
        run_logic {}
    }
    default {
        fail "usage: tclsh tb/run.tcl logic ?CASE ...? | reset | all"
    }
}
