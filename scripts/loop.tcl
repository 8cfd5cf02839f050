#!/usr/bin/env tclsh
# Closed-loop bench

set bench loop
source [file join [file dirname [info script]] benchlib.tcl]

# read the options
# A settle of 0 takes the model's settling time at this corner. jobs caps the bench's own block
# and fit runs at once, beside the model's loop part, which runs two at a time.
set options [read_options [dict create mode split nint 24 frac 0.3 settle 0 cycles 10 stepcycles 12 \
    lockcycles 10 stepat 33 staticcycles 8 stepps 20 gain 0 accinit 0 vctrl 1.0 band -1 range 3 error 0.2 ppm 300 \
    start 8 transistor 1 reuse 0 jobs 2 limitrun 0] $argv]
dict with options {}

read_environment
set templates [file join $root benches loop]

# give the fast corner's chain the CPU first
# Its transistor run is the longest run of the sign-off, and the machine is oversubscribed while
# every bench starts.
if {$corner ne "fast"} { set niceness 2 }

# work out the channel
set ratio [expr {$nint + $frac}]
set fout [expr {$ratio * 125e6}]
set tring [expr {1.0 / $fout}]
set fracword [expr {round($frac * 16777216.0)}]
set maxstep [expr {$tring / 50.0}]
set period 8e-9
set tstart [expr {$start * 1e-9}]
set tfirst [expr {$tstart + 2e-9}]
puts "loop: $corner, N = $ratio ([format %.4f [expr {$fout / 1e9}]] GHz), max step [format %.2f [expr {$maxstep * 1e12}]] ps"

# time in a deck
proc deck_time {seconds} { return [format %.4e $seconds] }

# a loop run fails on its log alone, and on a singular matrix or a missing end mark as well
proc run_failed {name status log progress} {
    return [expr {$status ne "0" || ![string match *${name}_done* $log]
        || [regexp -nocase {\nerror|singular matrix|timestep too small|simulation\(s\) aborted} $log]}]
}

# compile the logic for d_cosim
proc build_logic {name template accinit gain} {
    global root rundir nint fracword
    set text [string map [list @NINT@ $nint @FRAC@ $fracword @GAIN@ $gain @ACCINIT@ $accinit] \
        [slurp [file join $root benches cosim $template]]]
    set out [open [file join $rundir $name.sv] w]
    puts -nonewline $out $text
    close $out
    if {[catch {exec iverilog -g2012 -o [file join $rundir $name] [file join $rundir $name.sv] \
            [file join $root rtl fracacc.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    # ngspice folds the case of sim_args, so the logic is named relative to the run folder, where
    # ngspice runs.
    return ./$name
}

# REF through 50 Ohm, with a phase step
# REF starts at its mean level and falls half a period before its first edge, so that its AC
# coupling in the reference buffer starts balanced instead of drifting the sampling edges by about
# 30 ps over the first 50 ns. The table is a B-source's pwl of time, which sets no breakpoints,
# because on a PWL source the settling run stopped on the first step after a REF breakpoint, on trap
# and on gear alike (see the failures note).
proc ref_source {tstop tstep stepps} {
    global period tfirst
    set edge 0.3e-9
    set low [expr {$tfirst - $period / 2}]
    set points [list 0 0.6 [format %.6e $low] 0.6 [format %.6e [expr {$low + $edge}]] 0]
    set count [expr {int(ceil($tstop / $period)) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$tfirst + $k * $period}]
        if {$tstep > 0 && $start >= $tstep} { set start [expr {$start + $stepps * 1e-12}] }
        foreach {dt level} [list 0 0 $edge 1.2 [expr {$period / 2}] 1.2 [expr {$period / 2 + $edge}] 0] {
            lappend points [format %.6e [expr {$start + $dt}]] $level
        }
    }
    set pairs {}
    foreach {time level} $points { lappend pairs "$time, $level" }
    set table {}
    for {set i 0} {$i < [llength $pairs]} {incr i 6} {
        lappend table "+ [join [lrange $pairs $i [expr {$i + 5}]] {, }]"
    }
    return "BREF refsrc 0 V = pwl(time,\n[join $table ,\n])\nRREF refsrc REF 50"
}

# static controls through 1 kOhm
proc static_controls {band gmen} {
    global range nint vddd
    set lines {}
    set levels [list s0 [expr {$range & 1}] s1 [expr {($range >> 1) & 1}] cpen 0]
    if {$gmen ne "start"} { lappend levels gmen $gmen }
    for {set i 0} {$i < 5} {incr i} {
        if {$band >= 0} { lappend levels b$i [expr {($band >> $i) & 1}] }
        lappend levels k$i [expr {($nint >> $i) & 1}]
    }
    foreach {name level} $levels {
        if {$level} {
            lappend lines "Rt$name $name vddl 1k"
        } else {
            lappend lines "Rt$name $name 0 1k"
        }
    }

    # hold the filter preset through the operating point
    # The preset switch gives vctrl its only DC path while the Gm and charge pump are off. It
    # opens at the start of the transient, and .ic holds vctrl at the run's own start value.
    lappend lines "Vpreset presetsrc 0 PWL(0 $vddd 20p $vddd 50p 0)" "Rtpreset presetsrc preset 1k"

    # hold the PFD in reset through the operating point, as the logic does until frequency lock
    lappend lines "Vclr clrsrc 0 PWL(0 $vddd 20p $vddd 50p 0)" "Rtclr clrsrc clr 1k"

    # enable the Gm as the preset opens
    # A transistor run then starts from the same operating point as the deck that seeded it.
    if {$gmen eq "start"} {
        lappend lines "Vgmen gmensrc 0 PWL(0 0 20p 0 50p $vddd)" "Rtgmen gmensrc gmen 1k"
    }
    return [join $lines \n]
}

# PLL, supplies, loads, logic clocks, REF and static controls of a loop deck
proc pll_part {top ref controls} {
    global templates vdd vddd tfirst
    return [template_part [file join $templates pll.part] [list @TOP@ $top @VDD@ $vdd @VDDD@ $vddd \
        @HALF@ [expr {$vddd / 2}] @RSTLOW@ [deck_time [expr {$tfirst - 5e-9}]] @RSTHIGH@ [deck_time [expr {$tfirst - 4.95e-9}]] \
        @REF@ $ref @CONTROLS@ $controls]]
}

proc code_buffers {} {
    return [template_part [file join $::templates codebuffers.part] {}]
}

# top level variants
# Instances named in replace are swapped for the given lines, and the rest stay transistors.
proc variant_top {name replace} {
    global root rundir
    set in [open [file join $root circuits yardsynth.spice]]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt yardsynth } $line]} {
            set line [string map [list ".subckt yardsynth " ".subckt yardsynth_$name "] $line]
        } elseif {[regexp {^(x[a-z]+) } $line -> instance] && [dict exists $replace $instance]} {
            set line [dict get $replace $instance]
            if {$line eq ""} { continue }
        }
        lappend lines $line
    }
    set path [file join $rundir yardsynth_$name.spice]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}


proc settle_top {f0 v0 kv amp vcm} {
    return [variant_top settle [list xvtoi "" \
        xring "xosc VREG VSS vctrl b0 b1 b2 b3 b4 rop ron osc_behav f0=$f0 v0=$v0 kv=$kv amp=$amp vcm=$vcm" \
        xpre "" xcnt ""]]
}

# bias for a block deck
# The bias pins of the blocks that a deck leaves out end in npn diodes, as in their own blocks.
proc bias_lines {used} {
    set lines [list "xbias vdda 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias"]
    foreach pin {ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out} {
        if {$pin ni $used} { lappend lines "XQ$pin $pin $pin 0 0 npn13G2 Nx=1" }
    }
    return [join $lines \n]
}

proc band_lines {band} {
    global vddd
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($band >> $bit) & 1) ? $vddd : 0}]
        lappend lines "Vband$bit bandsrc$bit 0 $level\nRband$bit bandsrc$bit b$bit 1k"
    }
    return [join $lines \n]
}

# fit the fine tuning of the preset band on transistors
# Each run holds the preset band at one control voltage, with the ring's loads as on the ring bench.
proc characterise_ring {} {
    global fout band tstart templates vdd vddd maxstep
    set names {}
    foreach v {0.8 1.0 1.2} {
        set name ring_[string map {. p} $v]
        template_deck $name [file join $templates ring.sp] [list @NAME@ $name @VDD@ $vdd @VDDD@ $vddd \
            @BIAS@ [bias_lines {ib_reg ib_vtoi ib_ptat ib_rbuf}] @VCTRL@ $v @BANDS@ [band_lines $band] \
            @TSTOP@ [deck_time [expr {$tstart + 10e-9}]] @MAXSTEP@ [deck_time $maxstep] \
            @FROM@ [deck_time [expr {$tstart + 4e-9}]] @TO@ [deck_time [expr {$tstart + 10e-9}]]]
        lappend names $name
    }
    run_decks $names $::jobs
    set points {}
    foreach v {0.8 1.0 1.2} name $names {
        set values [figures [slurp [file join $::rundir $name.log]]]
        need $values {ta tb hi lo} "ring run at $v V"
        set f [expr {15.0 / ([dict get $values tb] - [dict get $values ta])}]
        puts "loop: band $band runs at [format %.4f [expr {$f / 1e9}]] GHz at $v V"
        lappend points $v $f [dict get $values hi] [dict get $values lo]
    }
    lassign $points v1 f1 hi1 lo1 v2 f2 hi2 lo2 v3 f3 hi3 lo3
    set kv [expr {($f3 - $f1) / ($v3 - $v1)}]
    if {$kv <= 0} { fail "ring frequency does not rise with vctrl in band $band" }
    set vlock [expr {$v2 + ($fout - $f2) / $kv}]
    if {$vlock < 0.4 || $vlock > 1.6} {
        fail "band $band needs vctrl [format %.3f $vlock] V for the channel, outside 0.4 to 1.6 V"
    }
    set amp [expr {($hi2 - $lo2) / 2.0}]
    set vcm [expr {($hi2 + $lo2) / 2.0}]
    puts "loop: ring fit at band $band: Kv [format %.1f [expr {$kv / 1e6}]] MHz/V, channel at [format %.4f $vlock] V"
    return [list $f2 $v2 $kv $amp $vcm $vlock]
}

# REF of the DTC decks, taken from the DTC bench so that both drive the DTC alike
proc dtc_ref_lines {} {
    global root
    set lines {}
    foreach line [split [slurp [file join $root benches dtc.sp]] \n] {
        if {[regexp -nocase {^(VREF|RS) } $line]} { lappend lines [regsub -all {\mVSS\M} $line 0] }
    }
    if {[llength $lines] != 2} { fail "benches/dtc.sp has no VREF and RS lines for REF" }
    return [join $lines \n]
}

# DTC delay at codes 0 and 255 on transistors, for the preset gain
proc dtc_lsb {} {
    global templates vdd vddd range
    set ref [dtc_ref_lines]
    set names {}
    foreach code {0 255} {
        set bits {}
        for {set bit 0} {$bit < 8} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? $vddd : 0}]
            lappend bits "Vc$bit csrc$bit 0 $level\nRc$bit csrc$bit c$bit 1k"
        }
        foreach bit {0 1} {
            set level [expr {(($range >> $bit) & 1) ? $vddd : 0}]
            lappend bits "Vs$bit ssrc$bit 0 $level\nRs$bit ssrc$bit s$bit 1k"
        }
        template_deck dtc_$code [file join $templates dtc.sp] [list @NAME@ dtc_$code @VDD@ $vdd @VDDD@ $vddd \
            @BIAS@ [bias_lines {ib_ref ib_dtc}] @REF@ $ref @BITS@ [join $bits \n] @HALF@ [expr {$vddd / 2}]]
        lappend names dtc_$code
    }
    run_decks $names $::jobs
    set delays {}
    foreach name $names {
        set values [figures [slurp [file join $::rundir $name.log]]]
        need $values delay "DTC run $name"
        lappend delays [dict get $values delay]
    }
    lassign $delays low high
    set lsb [expr {($high - $low) / 255.0}]
    if {$lsb <= 0} { fail "DTC delay does not rise with its code" }
    puts "loop: DTC delay [format %.1f [expr {$low * 1e12}]] ps at code 0, LSB [format %.3f [expr {$lsb * 1e12}]] ps"
    return $lsb
}

proc measure {args} {
    global root python
    if {[catch {exec $python [file join $root model loopmeasure.py] {*}$args 2>@1} output]} {
        fail "measurement: $output"
    }
    return $output
}

# solver options of the settling deck
# Trap is damped slightly. With plain trap the fast run stopped at 478 ns with a time step too
# small in the ring buffer's input pair, on a deck that had no circuit fault there.
proc settle_options {extra} {
    return [string trim "noopiter klu xmu=0.4 itl1=500 $extra"]
}

# settling run with behavioural oscillator and dividers
proc settle_run {name f0 v0 kv amp vcm vstart gain accinit gmen tstop {extra ""}} {
    global root templates maxstep band
    set logic [build_logic ${name}_logic loop_logic_settle.sv.in $accinit $gain]
    template_deck $name [file join $templates settle.sp] [list @NAME@ $name \
        @PLL@ [pll_part yardsynth_settle [ref_source $tstop 0 0] [static_controls $band $gmen]] \
        @TOPFILE@ [settle_top $f0 $v0 $kv $amp $vcm] @OSCILLATOR@ [file join $root benches behavioural osc_behav.spice] \
        @LOGIC@ $logic @CODEBUFFERS@ [code_buffers] @VSTART@ $vstart @OPTIONS@ [settle_options $extra] \
        @TSTOP@ [deck_time $tstop] @MAXSTEP@ [deck_time $maxstep]]
    return [start_run $name]
}

# settling deck run to its end, retried with other options when its operating point fails
# Under KLU the fast deck's operating point ended on NaN with one option set and converged with a
# gmin or reltol a step tighter, with the same circuit (see the failures note).
proc settle_finished {run args} {
    global rundir
    set name [lindex $args 0]
    foreach extra {"" "gmin=1e-13" "reltol=5e-4"} {
        if {$run eq ""} { set run [settle_run {*}$args $extra] }
        lassign [finish_run $run 0] text seconds status
        set run ""
        set progress [slurp [file join $rundir $name.progress]]
        if {![regexp {operating point could not be simulated|Transient op failed} $progress]} { break }
        puts "loop: $name found no operating point with [settle_options $extra]"
    }
    if {[run_failed $name $status $text $progress]} { fail "ngspice failed on $name, see $rundir/$name.log" }
    return [list $text $seconds $status]
}

# filter start voltage, or the preset's own where none is given
proc start_voltage {vstart} {
    if {$vstart eq ""} { return "" }
    return ".ic v(xpll.vctrl)=$vstart v(xpll.xlf.mid)=$vstart"
}

# write the whole transistor deck
# Its control part is the operating point alone (tstop under 1 ns), the ring's crossings (measures
# given) or the recorded run. Without a prescaler the deck gives the seeds of every other block.
proc whole_deck {name vstart gain accinit gmen tstop tstep top seeds options measures limits} {
    global root templates maxstep band stepps tfirst vddd
    set logic [build_logic ${name}_logic loop_logic.sv.in $accinit $gain]
    if {$top eq "yardsynth"} {
        set topfile [file join $root circuits yardsynth.spice]
    } else {
        set topfile [variant_top nopre [list xpre ""]]
    }
    if {$tstop < 1e-9} {
        set control [template_part [file join $templates whole_op.part] {}]
    } elseif {$measures ne ""} {
        set control [template_part [file join $templates whole_ring.part] [list @TSTOP@ [deck_time $tstop] \
            @MAXSTEP@ [deck_time $maxstep] @FROM@ [deck_time $measures]]]
    } else {
        set control [template_part [file join $templates whole_run.part] [list @NAME@ $name @TSTOP@ [deck_time $tstop] \
            @MAXSTEP@ [deck_time $maxstep] @LIMITSAVES@ [lindex $limits 0] @LIMITS@ [lindex $limits 1]]]
    }
    if {$limits ne "" && ($tstop < 1e-9 || $measures ne "")} { fail "$name: only a recorded run measures the device limits" }
    template_deck $name [file join $templates whole.sp] [list @NAME@ $name \
        @PLL@ [pll_part $top [ref_source [expr {max($tstop, 1e-9)}] $tstep $stepps] [static_controls $band $gmen]] \
        @TOPFILE@ $topfile @VDDD@ $vddd @DIVRSTLOW@ [deck_time [expr {$tfirst - 3e-9}]] @DIVRSTHIGH@ [deck_time [expr {$tfirst - 2.95e-9}]] \
        @LOGIC@ $logic @CODEBUFFERS@ [code_buffers] @NODESETS@ [nodesets $seeds] @START@ [start_voltage $vstart] \
        @OPTIONS@ $options @CONTROL@ $control]
}

# transistor deck run
proc transistor_run {name vstart gain accinit gmen tstop tstep {top yardsynth} {seeds ""} {options "itl1=500 klu"} {measures ""} {nice ""}} {
    whole_deck $name $vstart $gain $accinit $gmen $tstop $tstep $top $seeds $options $measures ""
    return [start_run $name $nice]
}

# device limits over every device of the whole deck
# model/devicelimits.py lists the deck's devices and writes the control lines that print the
# extremes of each terminal pair. The deck is written once without them, handed to the script, and
# written again with every terminal saved beside the bench's own vectors and the lines sourced
# after wrdata, because source loads a circuit of its own and no analysis may follow it.
proc device_limit_lines {name} {
    global python rundir root
    if {![file exists [file join $root model devicelimits.py]]} {
        fail "model/devicelimits.py is missing, so the device limits of $name cannot be measured"
    }
    set script [file join $rundir $name.limits.cir]
    set saves [file join $rundir $name.limits.save]
    file delete $script $saves [file join $rundir $name.limits.log]
    if {[catch {exec $python -m model.devicelimits script [file join $rundir $name.sp] --out $script --save $saves 2>@1} message]} {
        fail "device limit measures of $name: $message"
    }
    puts "loop: $message"
    set measures "set devicelimits_plots = ( \$curplot )\nsource $name.limits.cir > $name.limits.log"
    return [list [string trimright [slurp $saves] \n] $measures]
}

proc device_limit_figures {name} {
    global python rundir
    if {[catch {exec $python -m model.devicelimits read [file join $rundir $name.limits.log] \
            --deck [file join $rundir $name.sp] --runs 1 2>@1} output]} {
        fail "device limits of $name: [string trim [regsub {child process exited abnormally} $output {}]]"
    }
    foreach line [split $output \n] {
        if {[string match devicelimits:* $line]} { puts "loop: $line" }
    }

    # a class without a device prints no figure, which fails its row as unmeasured
    set values [figures $output]
    foreach {kind key} {vce vce_max_v vcev vcev_max_v lv lv_max_v vber vbe_reverse_max_v} {
        if {[dict exists $values $key]} {
            puts "$key = [dict get $values $key]"
        } elseif {![string match "*devicelimits: no $kind device in the netlist*" $output]} {
            fail "the device limits of $name gave no $key"
        }
    }
}

# recorded run of the whole deck with the device limits
proc limited_start {name vstart gain accinit tstop tstep seeds} {
    whole_deck $name $vstart $gain $accinit start $tstop $tstep yardsynth $seeds "itl1=500 klu" "" ""
    set limits [device_limit_lines $name]
    whole_deck $name $vstart $gain $accinit start $tstop $tstep yardsynth $seeds "itl1=500 klu" "" $limits
    return [start_run $name]
}

proc limited_finish {run} {
    lassign [finish_run $run] text seconds
    device_limit_figures [lindex $run 0]
    return [list $text $seconds]
}

proc limited_run {args} {
    return [limited_finish [limited_start {*}$args]]
}

# node voltages of a run's operating point
# ngspice prints the initial transient solution in batch mode. Branch currents are left out.
proc solution {text} {
    set result [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[string match "Initial Transient Solution*" $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp {^\s*$} $line] && [dict size $result] > 0} break
        if {[regexp {^([a-z0-9_]\S*)\s+([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$} $line -> node value] && ![string match *#* $node]} {
            dict set result $node $value
        }
    }
    return $result
}

proc nodesets {seeds} {
    set lines {}
    dict for {node value} $seeds { lappend lines ".nodeset v($node)=$value" }
    return [join $lines \n]
}


# bias with the prescaler's bias diode as its load
proc bias_seed_run {} {
    global netlist templates vdd vddd seedoptions
    if {![regexp -nocase {\n\.subckt prescaler [^\n]*\n(.*?)\n\.ends} [slurp $netlist] -> cell]} { fail "no prescaler in $netlist" }
    set diodes {}
    foreach line [split $cell \n] {
        if {[regexp -nocase {^(x\S+) ib_pre ib_pre vss vss (.*)$} $line -> device rest]} {
            lappend diodes "${device}load ib_pre ib_pre 0 0 $rest"
        }
    }
    if {![llength $diodes]} { fail "the prescaler has no diode on ib_pre, so its bias load cannot be copied" }
    template_deck seed_bias [file join $templates seed_bias.sp] [list @NAME@ seed_bias @VDD@ $vdd @VDDD@ $vddd \
        @BIAS@ [bias_lines {ib_pre}] @DIODES@ [join $diodes \n] @OPTIONS@ $seedoptions]
    return [start_run seed_bias]
}

# prescaler alone with a balanced clock at the ring buffer's common mode
proc prescaler_seed_run {clock mc ibpre} {
    global templates vdd vddd seedoptions
    template_deck seed_prescaler [file join $templates seed_prescaler.sp] [list @NAME@ seed_prescaler \
        @VDD@ $vdd @VDDD@ $vddd @CLOCK@ $clock @MC@ $mc @IBPRE@ $ibpre @OPTIONS@ $seedoptions]
    return [start_run seed_prescaler]
}

proc node_value {values node} {
    if {![dict exists $values $node]} { fail "no $node in the operating point" }
    return [dict get $values $node]
}


# seed the whole deck from its parts
# The seed decks converge through gmin stepping at one corner and through plain Newton at
# another, so each option set is tried in turn until all three decks converge.
set seedoptions "noopiter itl1=500"
proc seed_ok {run} {
    lassign [finish_run $run 0] text seconds status
    set progress [slurp [file join $::rundir [lindex $run 0].progress]]
    return [list [expr {![run_failed [lindex $run 0] $status $text $progress]}] $text]
}

proc whole_deck_seeds {gain} {
    global rundir seedoptions
    foreach seedoptions {"noopiter itl1=500" "itl1=500" "noopiter itl1=500 gmin=1e-10"} {
        lassign [seed_ok [bias_seed_run]] ok text
        if {!$ok} continue
        set bias [solution $text]
        lassign [seed_ok [transistor_run seed_nopre "" $gain 0 0 2e-12 0 yardsynth_nopre "" $seedoptions]] ok text
        if {!$ok} continue
        set partial [solution $text]
        set clock [expr {([node_value $partial xpll.ap] + [node_value $partial xpll.an]) / 2.0}]
        lassign [seed_ok [prescaler_seed_run $clock [node_value $partial xpll.mc] [node_value $bias ib_pre]]] ok text
        if {!$ok} continue
        set prescaler [solution $text]
        break
    }
    if {!$ok} {
        puts "loop: no option set gave all three seed decks an operating point, see $rundir/seed_*.log"
        return ""
    }
    puts "loop: seed decks converged with .option $seedoptions"

    # take each node from the deck in which it is driven
    set seeds [dict create]
    dict for {node value} $partial {
        if {[string match xpll.* $node] && $node ni {xpll.pclk xpll.ib_pre xpll.vctrl xpll.xlf.mid}} {
            dict set seeds $node $value
        }
    }
    dict set seeds xpll.ib_pre [node_value $bias ib_pre]
    dict for {node value} $prescaler {
        if {[string match xpre.* $node]} { dict set seeds xpll.$node $value }
    }
    dict set seeds xpll.pclk [node_value $prescaler pclk]
    puts "loop: [dict size $seeds] seeds from the deck without the prescaler, the prescaler and the bias"
    return $seeds
}

# nodes that KLU cannot seed
# KLU makes no new matrix entry for a nodeset, and the kit's resistors leave none on a node that
# joins only resistors, or inside a resistor cell. Such nodes follow their neighbours anyway.
proc unseedable {} {
    global netlist root
    set resistors {rppd rhigh rsil}
    set in [open $netlist]
    set text [string map [list "\n+" " "] [read $in]]
    close $in
    set blocks [dict create]
    set block ""
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt (\S+)} $line -> block]} {
            set marks [dict create]
            set cells {}
            continue
        }
        if {$block eq ""} continue
        if {[string match .ends* $line]} {
            set only {}
            dict for {node kinds} $marks {
                if {[lsort -unique $kinds] eq "r"} { lappend only $node }
            }
            dict set blocks $block [list $only $cells]
            set block ""
            continue
        }
        if {![regexp {^[a-z]} $line]} continue
        set words {}
        foreach word [lrange [regexp -all -inline {\S+} [lindex [split $line \$] 0]] 1 end] {
            if {[string first = $word] < 0} { lappend words $word }
        }
        if {[string index $line 0] eq "x" && [lindex $words end] in $resistors} {
            lappend cells [lindex [regexp -all -inline {\S+} $line] 0]
            lassign $words one two
            dict lappend marks $one r
            dict lappend marks $two r
            continue
        }
        foreach node $words { dict lappend marks $node other }
    }
    set patterns {}
    set in [open [file join $root circuits yardsynth.spice]]
    foreach line [split [string map [list "\n+" " "] [read $in]] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match x* [lindex $words 0]] || ![dict exists $blocks [lindex $words end]]} continue
        lassign [dict get $blocks [lindex $words end]] only cells
        foreach node $only { lappend patterns "xpll.[lindex $words 0].$node" }
        foreach cell $cells { lappend patterns "xpll.[lindex $words 0].$cell.*" }
    }
    close $in
    return $patterns
}

proc klu_seeds {seeds} {
    set result [dict create]
    set patterns [unseedable]
    dict for {node value} $seeds {
        set keep 1
        foreach pattern $patterns {
            if {[string match $pattern $node]} { set keep 0; break }
        }
        if {$keep} { dict set result $node $value }
    }
    puts "loop: [dict size $result] of [dict size $seeds] nodes seeded in the KLU runs"
    return $result
}

# operating point of the whole deck, the filter at the preset voltage
# Its solution seeds the transistor runs, which then hold the filter at their own start voltage.
proc whole_deck_op {name gain seeds} {
    lassign [finish_run [transistor_run $name "" $gain 0 0 2e-12 0 yardsynth $seeds "itl1=500"] 0] text seconds status
    set values [solution $text]
    set converged [expr {$status eq "0" && [string match *${name}_done* $text] && [dict size $values] > 0}]
    puts "op_converged = $converged"
    puts "op_cpu_s = [format %.1f $seconds]"
    if {!$converged} { return "" }
    # KLU cannot seed a node that only a source drives, so the seeds stay inside the PLL.
    set seeds [dict create]
    dict for {node value} $values {
        if {[string match xpll.* $node] && $node ni {xpll.vctrl xpll.xlf.mid}} { dict set seeds $node $value }
    }
    return [klu_seeds $seeds]
}

# refit the stand-in on the whole transistor deck
# The ring deck loads the ring with capacitors alone, and in the whole deck the same band and control
# voltage run about 0.2% slower, which the settled loop cannot carry into the transistor run. Two
# open-loop runs close to the channel's voltage give the frequency and the slope as the whole deck has them.
# a whole-deck ring run that finished and printed both crossings
proc ring_run_ok {status text} {
    set values [figures $text]
    return [expr {$status eq "0" && [dict exists $values ta] && [dict exists $values tb]
        && ![regexp -nocase {\nerror|singular matrix|timestep too small|solution failed} $text]}]
}

proc characterise_whole_ring {vguess gain seeds} {
    global fout tstart
    set from [expr {$tstart + 8e-9}]
    set runs [dict create]
    foreach v [list [expr {$vguess - 0.05}] [expr {$vguess + 0.05}]] {
        set name whole_[string map {. p - m} [format %.3f $v]]
        dict set runs $v [transistor_run $name $v $gain 0 0 [expr {$tstart + 16e-9}] 0 yardsynth $seeds "itl1=500 klu" $from]
        if {$::jobs < 2} { dict set runs $v [finish_run [dict get $runs $v] 0] }
    }
    set points {}
    dict for {v run} $runs {
        if {$::jobs < 2} {
            lassign $run text seconds status
        } else {
            lassign [finish_run $run 0] text seconds status
        }

        # move a run whose operating point failed 15 mV towards the guess, twice at most
        # The operating point under KLU can land on NaN at one filter voltage and converge 15 mV away.
        for {set retry 1} {$retry <= 2 && ![ring_run_ok $status $text]} {incr retry} {
            set v [expr {$v + ($v < $vguess ? 0.015 : -0.015)}]
            puts "loop: whole-deck ring run failed, trying [format %.3f $v] V"
            set name whole_[string map {. p - m} [format %.3f $v]]
            lassign [finish_run [transistor_run $name $v $gain 0 0 [expr {$tstart + 16e-9}] 0 yardsynth $seeds "itl1=500 klu" $from] 0] text seconds status
        }
        if {![ring_run_ok $status $text]} { fail "the whole-deck ring runs near $v V failed, see $::rundir" }
        set values [figures $text]
        set f [expr {20.0 / ([dict get $values tb] - [dict get $values ta])}]
        puts "loop: whole deck runs at [format %.5f [expr {$f / 1e9}]] GHz at [format %.3f $v] V"
        lappend points $v $f
    }
    lassign $points v1 f1 v2 f2
    set kv [expr {($f2 - $f1) / ($v2 - $v1)}]
    if {$kv <= 0} { fail "the whole deck's ring frequency does not rise with vctrl" }
    set vlock [expr {$v1 + ($fout - $f1) / $kv}]
    if {$vlock < 0.4 || $vlock > 1.6} {
        fail "the whole deck needs vctrl [format %.3f $vlock] V for the channel, outside 0.4 to 1.6 V"
    }
    puts "loop: whole-deck ring fit: Kv [format %.1f [expr {$kv / 1e6}]] MHz/V, channel at [format %.4f $vlock] V"
    return [list $f1 $v1 $kv $vlock]
}

# behavioural loop, every block a stand-in
if {$mode eq "behavioural"} {
    if {$settle <= 0} { fail "the behavioural loop needs -settle in ns" }
    if {$gain == 0} { set gain [expr {round($tring / 2.0e-12 * 16)}] }
    set logic [build_logic behavioural_logic loop_logic.sv.in $accinit $gain]
    set tstep [expr {$tfirst + $settle * 1e-9 + $cycles * $period}]
    set tstop [expr {$tstep + ($stepcycles + 1) * $period}]
    set includes {}
    foreach file [lsort [glob [file join $root benches behavioural *.spice]]] { lappend includes ".include $file" }
    template_deck behavioural [file join $templates behavioural.sp] [list @NAME@ behavioural \
        @PLL@ [pll_part yardsynth_behav [ref_source $tstop $tstep $stepps] [static_controls 16 1]] \
        @INCLUDES@ [join $includes \n] @LOGIC@ $logic @CODEBUFFERS@ [code_buffers] @VSTART@ $vctrl \
        @TSTOP@ [deck_time $tstop] @MAXSTEP@ [deck_time $maxstep]]
    lassign [run_now behavioural] text seconds
    puts [measure [file join $rundir behavioural.dat] --vdda $vdd --vddd $vddd --ratio $ratio \
        --settle-ns [expr {($tfirst + $settle * 1e-9) * 1e9}] --cycles $cycles \
        --step-ns [expr {$tstep * 1e9}] --step-cycles $stepcycles --step-out [file join $rundir step.csv]]
    puts "cpu_minutes = [format %.2f [expr {$seconds / 60.0}]]"
    exit 0
}

# preset band of the channel at each corner, as band search finds it on the ring bench
array set preset_band {typical 13 slow 6 fast 23}
if {$band < 0} {
    if {![info exists preset_band($corner)]} { fail "no preset band for corner $corner" }
    set band $preset_band($corner)
}

# short run of the whole deck for the device limits alone
# -limitrun gives its length in ns. It starts at -vctrl with the preset DTC gain of a 2 ps LSB,
# so the loop is not in lock, and it prints only the device limits.
if {$limitrun > 0} {
    if {$gain == 0} { set gain [expr {round($tring / 2.0e-12 * 16)}] }
    set seeds [whole_deck_seeds $gain]
    if {$seeds ne ""} { set seeds [whole_deck_op op $gain $seeds] }
    if {$seeds eq ""} { fail "the whole deck has no operating point, see the seed_*.log and op.log files in $rundir" }
    lassign [limited_run short $vctrl $gain $accinit [expr {$limitrun * 1e-9}] 0 $seeds] text seconds
    puts "short_cpu_min = [format %.2f [expr {$seconds / 60.0}]]"
    exit 0
}

# extract the model's loop parameters beside the bench's own runs
# The model bench's loop part runs the block decks behind the step response in its own folder, two
# at a time. It keeps the chain's priority, because the settling run waits for its settling
# time, and one deck at a time took 19 to 21 minutes of wall time in CI while the whole-deck fits
# took about 5.
set modeldir [file join $rundir model]
set modelstart [clock seconds]
set modelpipe [open "|env SIGNOFF_DIR=$modeldir tclsh [file join $root scripts model.tcl] -part loop -jobs 1 2>@1" r]

proc model_params {} {
    global modelpipe modeldir modelstart
    if {$modelpipe eq ""} { return [file join $modeldir params.json] }
    set waited [clock seconds]
    set text [read $modelpipe]
    if {[catch {close $modelpipe} message]} { fail "the model's loop part failed: [string trim $text] $message" }
    set modelpipe ""
    foreach line [split [string trim $text] \n] { puts "loop: $line" }
    puts "loop: the model's loop part took [expr {[clock seconds] - $modelstart}] s, [expr {[clock seconds] - $waited}] s of them waited for"
    set params [file join $modeldir params.json]
    if {![file exists $params]} { fail "the model's loop part wrote no $params" }
    return $params
}

# characterise the ring and the DTC at this corner
set dtcrun [dtc_lsb]
lassign [characterise_ring] f0 v0 kv amp vcm vlock
if {$gain == 0} { set gain [expr {round($tring / $dtcrun * 16)}] }
puts "loop: preset DTC gain [format %.2f [expr {$gain / 16.0}]] codes a ring period"

# align the sampling edges with short open-loop runs
proc preset_residue {name args} {
    global rundir vdd vddd ratio tfirst period accinit tring
    set output [measure [file join $rundir $name.dat] --phase-at-ns [expr {($tfirst + 3 * $period) * 1e9}] \
        --vdda $vdd --vddd $vddd --ratio $ratio {*}$args]
    set output [figures $output]
    if {![dict exists $output phase_error_ps]} { fail "$name gave no phase error" }
    set offset [dict get $output phase_error_ps]
    set residue [expr {fmod($accinit + $offset * 1e-12 / $tring * 16777216.0, 16777216.0)}]
    if {$residue < 0} { set residue [expr {$residue + 16777216.0}] }
    puts "loop: $name: open-loop phase error [format %.1f $offset] ps"
    return $residue
}
set alignstop [expr {$tfirst + 4 * $period}]

# start the settling deck's open-loop run on the ring deck's fit
# With the Gm off the stand-in runs at the channel's frequency at either fit's channel voltage, so
# its phase error does not wait for the whole deck's fit.
set settlealign [list settle_align $f0 $v0 $kv $amp $vcm $vlock $gain $accinit 0 $alignstop]
set settlealignrun ""
set settlealigned 0
if {!$reuse} {
    set settlealignrun [settle_run {*}$settlealign]
    if {$jobs < 2} {
        settle_finished $settlealignrun {*}$settlealign
        set settlealigned 1
    }
}

# REF steps half a period after the edge before the first stepped one, so that every corner's
# first sampling edge after it is the first stepped one (REF to sclk takes up to 1.07 ns at slow).
if {$stepat < $staticcycles + $lockcycles + 2} { fail "the step at cycle $stepat leaves no room for both windows" }
set tstep [expr {$tfirst + ($stepat - 0.5) * $period}]
set tstop [expr {$tstep + $stepcycles * $period}]

# whole deck's operating point, and the stand-in refitted on it
# Without an operating point the settling run is still made on the ring deck's fit, and the
# bench fails after printing its figures.
set opfailure ""
if {$transistor} {
    set seeds [whole_deck_seeds $gain]
    if {$seeds ne ""} { set seeds [whole_deck_op op $gain $seeds] }
    if {$seeds eq ""} {
        set opfailure "the whole deck has no operating point, see the seed_*.log and op.log files in $rundir"
        puts "loop: $opfailure"
    } else {
        # align the transistor ring's edges beside the whole deck's ring runs
        # The run is made at the ring deck's channel voltage, and the phase that the ring gains
        # by the aligned edge at the whole deck's channel voltage is added from Kv afterwards.
        set valign $vlock
        set alignrun [transistor_run align $valign $gain $accinit 0 $alignstop 0 yardsynth $seeds "itl1=500 klu" ""]
        lassign [characterise_whole_ring $vlock $gain $seeds] f0 v0 kv vlock
    }
}

# start a few hundred ppm off the channel
# The filter starts above the channel's voltage by the offset through the fitted Kv, and the
# sampling edge starts late by the phase error, so that the loop has both to take out.
set vstart [expr {$vlock + $ppm * 1e-6 * $fout / $kv}]
puts "loop: the settling run starts at [format %.5f $vstart] V, [format %.1f $ppm] ppm above the channel's [format %.5f $vlock] V"

# settling time from the model, with its margin, unless -settle gives it
if {$settle <= 0} {
    set params [model_params]
    if {[catch {exec $python -m model.step settle $params --ratio $ratio --error $error --ppm $ppm 2>@stderr} output]} {
        fail "model settling time: $output"
    }
    set modelfig [figures $output]
    if {![dict exists $modelfig settle_ns]} { fail "the model printed no settle_ns" }
    set settle [dict get $modelfig settle_ns]
    puts "loop: the settling run settles for $settle ns, the model's time to meet the lock test from the start with its margin"
}
set settlestop [expr {$tfirst + $settle * 1e-9 + ($cycles + 1) * $period}]

# start the settling run
# With -reuse 1 a finished settling run in the same folder is measured again instead of rerun.
set settlecpu [file join $rundir settle.cpu]
set settlerun ""
if {$reuse && [file exists $settlecpu] && [file exists [file join $rundir settle.dat]]} {
    set seconds_settle [string trim [slurp $settlecpu]]
    puts "loop: reusing the settling run in $rundir"
} else {
    if {!$settlealigned} { settle_finished $settlealignrun {*}$settlealign }
    set errorinit [expr {round(fmod([preset_residue settle_align] - $error * 16777216.0 + 16777216.0, 16777216.0))}]
    puts "loop: residue preset $errorinit for the settling run ($error ring periods of error)"
    set settleargs [list settle $f0 $v0 $kv $amp $vcm $vstart $gain $errorinit start $settlestop]
    set settlerun [settle_run {*}$settleargs]
}

# start the transistor run in lock beside it
# The settling run's stand-in settles where it runs at the channel, which is the whole deck's
# fitted channel voltage, so the transistor run starts there with its edges aligned and does not
# wait for the settling run. Its own loop then moves to its own static phase offset, which lay
# 7 ps from the settling run's at slow, so the step comes at cycle 33 and the static window
# starts 200 ns in. With the step at cycle 27 the slow window still drifted by 2.2 ps.
set inlockrun ""
if {$transistor && $opfailure eq ""} {
    finish_run $alignrun
    set residue [preset_residue align --with-div --nint $nint]
    set gained [expr {($tfirst + 3 * $period) * $kv * ($vlock - $valign) / $fout}]
    puts "loop: the ring gains [format %.2f [expr {$gained * 1e12}]] ps by the aligned edge at [format %.5f $vlock] V against [format %.5f $valign] V"
    set lockinit [expr {round(fmod($residue + $gained / $tring * 16777216.0 + 2 * 16777216.0, 16777216.0))}]
    puts "loop: residue preset $lockinit for the transistor run, started at the channel's [format %.5f $vlock] V"
    set inlockrun [limited_start inlock $vlock $gain $lockinit $tstop $tstep $seeds]
}

# finish the settling run
if {$settlerun ne ""} {
    lassign [settle_finished $settlerun {*}$settleargs] text seconds_settle
    set out [open $settlecpu w]
    puts $out $seconds_settle
    close $out
}

# measure the settling run
# The start's phase error is that of cycle 3, the aligned edge, because the first edges still
# carry the accumulator's reset code. It is given from the lock point that the window reaches.
# The frequency offset comes from the ring's free run over the 6 ns before the first edge.
set settle_t0 [expr {($tfirst + $settle * 1e-9) * 1e9}]
set settled [figures [measure [file join $rundir settle.dat] --vdda $vdd --vddd $vddd --ratio $ratio \
    --settle-ns $settle_t0 --cycles $cycles --start-ns [expr {($tfirst - 6e-9) * 1e9}] \
    --start-edge-ns [expr {($tfirst + 3 * $period) * 1e9}]]]
need $settled {locked static_error_ps ref_spur_dbc power_mw out_swing_mvppd phase_offset_ps vctrl_v start_error_ps start_ppm start_locked} "the settling run"
foreach key {locked static_error_ps ref_spur_dbc power_mw out_swing_mvppd phase_offset_ps vctrl_v start_error_ps start_ppm} {
    puts "settle_$key = [dict get $settled $key]"
}
puts "settle_ns = $settle"
puts "settle_cpu_min = [format %.2f [expr {$seconds_settle / 60.0}]]"
if {[dict get $settled start_locked]} {
    fail "the settling run's start already meets the lock test, so it shows no lock being reached"
}
if {!$transistor} {
    model_params
    puts "loop: the settle_ figures come from the settling run (behavioural ring, V-to-I and dividers, other blocks transistors)"
    puts "loop: the transistor run was not made, so locked and the plain figures are not printed"
    exit 0
}

if {$opfailure ne ""} { fail "$opfailure, so the transistor run was not made" }
set vsettled [dict get $settled vctrl_v]
set offset [expr {[dict get $settled phase_offset_ps] * 1e-12}]
puts "loop: the settling run settled at [format %.5f $vsettled] V against the fitted channel's [format %.5f $vlock] V"

# finish the transistor run
lassign [limited_finish $inlockrun] text seconds_lock

# measure the transistor run
# Count, spur, power and swing come from cycles 2 to 11, the static error from the cycles just
# before the step, and the divider count from every cycle from 2 up to the step.
set lock_t0 [expr {($tfirst + 2 * $period) * 1e9 - 1.0}]
set static_t0 [expr {($tfirst + ($stepat - $staticcycles) * $period) * 1e9 - 1.0}]
set inlocked [figures [measure [file join $rundir inlock.dat] --vdda $vdd --vddd $vddd --ratio $ratio \
    --settle-ns $lock_t0 --cycles $lockcycles --static-ns $static_t0 --static-cycles $staticcycles \
    --step-ns [expr {$tstep * 1e9}] --step-cycles $stepcycles --step-out [file join $rundir step.csv] \
    --step-ps $stepps --with-div --nint $nint]]
need $inlocked {count_ok correction_sign_ok static_error_ps static_drift_ps static_drift_ok ref_spur_dbc power_mw
    out_swing_mvppd phase_offset_ps window_ptp_ps} "the transistor run"
set locked [expr {[dict get $settled locked] && [dict get $inlocked count_ok] && [dict get $inlocked correction_sign_ok]}]
puts "locked = $locked"
foreach key {count_ok correction_sign_ok static_error_ps static_drift_ps phase_offset_ps window_ptp_ps ref_spur_dbc power_mw out_swing_mvppd} {
    puts "$key = [dict get $inlocked $key]"
}
puts "transistor_cpu_min = [format %.2f [expr {$seconds_lock / 60.0}]]"

# model against the transistors on the phase step
set params [model_params]
if {[catch {exec $python -m model.step compare $params [file join $rundir step.csv] --ratio $ratio --step-ps $stepps \
        --vctrl $vlock --run [file join $rundir inlock.dat] --vddd $vddd --lead $stepat \
        --before $lockcycles --state --offset-ps [expr {$offset * 1e12}] --table 2>@stderr} output]} {
    fail "model comparison: $output"
}
set compared [figures $output]
if {![dict exists $compared model_error_pct]} { fail "the model comparison printed no model_error_pct" }
puts "model_error_pct = [dict get $compared model_error_pct]"
puts "loop: the settle_ figures come from the settling run (behavioural ring, V-to-I and dividers, other blocks transistors)"
puts "loop: locked combines the settling run's lock with the transistor run's divider count and correction sign"
puts "loop: static_error_ps and static_drift_ps come from the transistor run's cycles [expr {$stepat - $staticcycles}] to [expr {$stepat - 1}], just before the step"
puts "loop: spur, power and swing come from its cycles 2 to [expr {$lockcycles + 1}], and count_ok from its cycles 2 to [expr {$stepat - 1}]"
puts "loop: power_mw counts both rails of the PLL and leaves out the logic's cells"
puts "loop: model_error_pct compares the transistor run's step response with the model's plant on this corner's block runs"
if {![dict get $inlocked static_drift_ok]} {
    fail "the static-error window drifts by [dict get $inlocked static_drift_ps] ps between its halves, over 2 ps"
}
