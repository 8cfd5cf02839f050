#!/usr/bin/env tclsh
# Model bench

set bench model
source [file join [file dirname [info script]] benchlib.tcl]

# read the options
# With -part loop only the decks behind the step response run, and the bench writes params.json and stops.
# With -part ripple the plant's decks and the ripple runs give the supply figures alone. A corner from
# scripts/corners.tcl with -dir runs the bench outside signoff, and -split 1 ripples each block's rail alone too.
set options [read_options [dict create jobs 4 lock 1 part all vctrl 1.0 split 0 corner "" dir ""] $argv]
dict with options {}
if {$part ni {all loop ripple}} { fail "unknown part $part, expected all, loop or ripple" }
if {![string is double -strict $vctrl] || $vctrl < 0.4 || $vctrl > 1.6} { fail "vctrl $vctrl lies outside the span 0.4 to 1.6 V" }
set run_limit [expr {2 * $jobs}]

# stand in for signoff with a corner of scripts/corners.tcl
if {$corner ne ""} {
    if {$dir eq ""} { fail "-corner needs -dir" }
    source [file join [file dirname [info script]] corners.tcl]
    set dir [file normalize $dir]
    file mkdir $dir
    if {[catch {write_header $corner [file join $dir header.spice]} message]} { fail $message }
    lassign [lrange $::corners($corner) 5 7] corner_temp corner_vdd corner_vddd
    set cells [open [file join $dir cells.spice] w]
    foreach path [lsort [glob [file join [file dirname [info script]] .. circuits *.spice]]] {
        if {[file tail $path] ne "yardsynth.spice"} { puts $cells [slurp $path] }
    }
    close $cells
    array set ::env [list SIGNOFF_HEADER [file join $dir header.spice] SIGNOFF_NETLIST [file join $dir cells.spice] \
        SIGNOFF_DIR $dir SIGNOFF_VDD $corner_vdd SIGNOFF_VDDD $corner_vddd SIGNOFF_TEMP $corner_temp SIGNOFF_CORNER $corner]
}

# yield the CPU to the loop bench
# The whole bench runs beside the loop bench's settling and transistor runs, the longest chain of
# the sign-off, and finishes well within it at the lower priority.
if {$part eq "all" && $corner eq ""} { set niceness 10 }

read_environment
puts "model: $corner corner, VDDA $vdd V, VDDD $vddd V, $temp C, runs in $rundir"

# bias outputs that a deck leaves unused end in npn diodes, as in their own blocks
proc diodes {used} {
    set lines {}
    foreach pin {ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out} {
        if {$pin ni $used} { lappend lines "XQ$pin $pin $pin 0 0 npn13G2 Nx=1" }
    }
    return [join $lines \n]
}

# control voltage on the loop filter, or straight from a source for .noise
set filter_hold "* Control voltage on the loop filter
Vctl vset 0 dc 1.0 ac 0
XRset vset vctrl 0 rppd w=0.5u l=96u
XRz vctrl vz 0 rppd w=1u l=23u
XC1 vz 0 cap_cmim w=152.8u l=152.8u
XC2 vctrl 0 cap_cmim w=40.8u l=40.8u"
proc source_hold {ac} {
    return "* Control voltage straight from its source, so that .noise refers the V-to-I to its input\nVctl vctrl 0 dc 1.0 ac $ac"
}

proc oscillator {{hold ""}} {
    global root filter_hold
    if {$hold eq ""} { set hold $filter_hold }
    return [string map [list @HOLD@ $hold] [slurp [file join $root benches model oscillator.part]]]
}

# write a deck from its template
proc write_deck {name template map} {
    global root
    set text [string map $map [slurp [file join $root benches model $template]]]
    if {[regexp {@[A-Z0-9]+@} $text missing]} { fail "$template: $missing is not filled" }
    set lines [split $text \n]
    deck_file $name [lindex $lines 0] [join [lrange $lines 1 end] \n]
}

proc measure {args} {
    global python rundir
    if {[catch {exec $python -m model.params {*}$args --dir $rundir 2>@stderr} output]} {
        fail "measurement $args: $output"
    }
    return $output
}

proc band_bits {band} {
    global vddd
    set map {}
    for {set bit 0} {$bit < 5} {incr bit} { lappend map @B$bit@ [expr {(($band >> $bit) & 1) ? $vddd : 0}] }
    return $map
}

# DTC code sequence, one code and range a REF cycle
# REF rises at 4 ns plus a whole number of cycles. The bits for an edge change 1.25 ns after the edge before it, once sclk has fallen and before the bottom plates are refreshed, as the logic copies them.
proc code_sources {sequence} {
    global vddd
    set lines {}
    for {set bit 0} {$bit < 10} {incr bit} {
        set name [expr {$bit < 8 ? "c$bit" : "s[expr {$bit - 8}]"}]
        set points [list 0]
        set previous ""
        set k 0
        foreach {code range} $sequence {
            set word [expr {$code | ($range << 8)}]
            set level [expr {(($word >> $bit) & 1) ? $vddd : 0}]
            set at [expr {8e-9 * $k - 2.75e-9}]
            if {$previous eq ""} {
                set points [list 0 $level]
            } elseif {$level != $previous} {
                lappend points [format %.4e $at] $previous [format %.4e [expr {$at + 50e-12}]] $level
            }
            set previous $level
            incr k
        }
        lappend lines "V$name ${name}src 0 PWL([join $points { }])\nR$name ${name}src $name 1k"
    }
    return [join $lines \n]
}

# run decks side by side, at most run_limit at a time
# Each run is collected as soon as it ends, and a hook of a finished deck may queue further decks.
proc run_pool {names hooks} {
    global pool_ready
    set waiting $names
    set running [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $::run_limit} {
            set run [start_run [lindex $waiting 0]]
            set waiting [lrange $waiting 1 end]
            fileevent [lindex $run 1] readable [list set ::pool_ready [lindex $run 0]]
            dict set running [lindex $run 0] $run
        }
        vwait ::pool_ready
        set run [dict get $running $pool_ready]
        dict unset running $pool_ready
        fileevent [lindex $run 1] readable {}
        finish_run $run
        if {[dict exists $hooks [lindex $run 0]]} {
            lappend waiting {*}[uplevel #0 [dict get $hooks [lindex $run 0]]]
        }
    }
}

# stage 1: band table, DTC, rail ramp, pump and filter
set ripple_v 0.01
set bands {0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 31}
# The first six cycles let the reference buffer's AC coupling settle from the operating point.
set warm_cycles 6
set sequence {0 3 0 3 0 3 0 3 0 3 0 3 0 3 255 3 32 3 64 3 96 3 127 3 128 3 160 3 192 3 224 3 0 0 255 0 0 1 255 1 0 2 255 2}
set ripple_cycles 14
write_deck bands bands.sp [list @OSCILLATOR@ [oscillator] @DIODES@ [diodes {ib_reg ib_vtoi ib_ptat ib_rbuf}] @BANDS@ $bands]
write_deck dtc dtc.sp [list @DIODES@ [diodes {ib_ref ib_dtc}] @CODES@ [code_sources $sequence] \
    @TSTOP@ [format %.4e [expr {8e-9 * [llength $sequence] / 2 + 1e-9}]]]
write_deck railramp railramp.sp [list @RAMP@ "10 us" @RAMPEND@ 10.01u @TSTOP@ 16u]
write_deck pump pump.sp [list @DIODES@ [diodes {ib_cp}] @VCTRL@ 1.0]
set first [dict create all {bands dtc railramp pump} loop {bands dtc pump} ripple {bands dtc pump}]

# stage 2: tuning, sampler, ripple and impulse sensitivity in the channel's band
# The band table alone decides the band, so stage 2 starts while the DTC and the rail ramp still run.
proc second_stage {} {
    global part band period maxstep sample_cycles warm_cycles sequence ripple_cycles ripple_v rippled vctrl split temp vddd kicks charge
    set plan [figures [measure plan --ratio 24.3]]
    need $plan {band period_s ratio_offset_s} "the band table"
    set band [dict get $plan band]
    set period [dict get $plan period_s]
    set maxstep [format %.4e [expr {$period / 50.0}]]
    puts "model: channel band $band, ring period [format %.2f [expr {$period * 1e12}]] ps at 1.0 V"

    # tuning rows, the temperature rows straight after 1.0 V in the loop part
    set rows [expr {$part eq "loop" ? {0 1 2 4 5 6 3 10 11} : {0 1 2 3 4 5 6 7 8 10 11}}]
    write_deck tune tune.sp [list @OSCILLATOR@ [oscillator] @DIODES@ [diodes {ib_reg ib_vtoi ib_ptat ib_rbuf}] \
        {*}[band_bits $band] @PERIOD@ [format %.4e $period] @ROWS@ $rows @DITUNE@ 10u @DIPTAT@ 10u @DVREG@ 0.01 \
        @TWARM@ [expr {$temp + 5}] @TCOOL@ [expr {$temp - 5}]]

    # sampling edges spread over the ring's period
    set spacing [expr {8e-9 + [dict get $plan ratio_offset_s]}]
    set clock {0 0}
    for {set k 0} {$k < $sample_cycles} {incr k} {
        set fall [expr {6e-9 + $k * $spacing}]
        foreach {dt level} [list -4e-9 0 -3.94e-9 $vddd 0 $vddd 60e-12 0] {
            lappend clock [format %.5e [expr {$fall + $dt}]] [expr {$level == 0 ? $vddd : 0}]
        }
    }
    set samplestop [format %.4e [expr {6e-9 + $sample_cycles * $spacing + 1e-9}]]
    write_deck sampler sampler.sp [list @OSCILLATOR@ [oscillator] @DIODES@ [diodes {ib_reg ib_vtoi ib_ptat ib_rbuf ib_gm}] \
        {*}[band_bits $band] @VCTRL@ 1.0 @CLOCK@ [join $clock { }] @TSTOP@ $samplestop @MAXSTEP@ $maxstep]
    if {$part eq "loop"} { return {sampler tune} }

    # whole analog rail rippled at once, against a quiet run
    # One deck holds both sides of the loop, so that sclk from the DTC clocks the sampler on the ring buffer.
    # The step stays at 5 ps or less for the DTC's edges, as in its own deck.
    set rails [dict create bias vbias reg vreg vtoi vvtoi refbuf vrefbuf dtc vdtcrail sampler vsampler pump vpump outbuf voutbuf]
    set runs [dict create quiet {} vdda [dict values $rails]]
    if {$split} {
        dict for {label rail} $rails { dict set runs $label [list $rail] }
    }
    set rippled [dict keys $runs]
    set ripplestep [format %.4e [expr {min($period / 50.0, 5e-12)}]]
    set ripplestop [format %.4e [expr {8e-9 * $ripple_cycles + 1e-9}]]
    set ripples {}
    dict for {label railset} $runs {
        set alters {}
        foreach rail $railset { lappend alters "alter @$rail\[sin\] = \[ \$&vddc $ripple_v 10meg 5n \]" }
        write_deck ripple_$label ripple.sp [list @HOLD@ $::filter_hold @DIODES@ [diodes {ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_cp ib_out}] \
            @CODES@ [code_sources [lrange $sequence 0 [expr {2 * $ripple_cycles - 1}]]] {*}[band_bits $band] @VCTRL@ $vctrl \
            @ALTERS@ [join $alters \n] @LABEL@ $label @TSTOP@ $ripplestop @MAXSTEP@ $ripplestep]
        lappend ripples ripple_$label
    }
    if {$part eq "ripple"} { return [list {*}$ripples sampler tune] }

    # 36 kicks of 2 fC, each about four periods after the last and a little later in the period
    set kicks 36
    set charge 2e-15
    set width 10e-12
    set points {0 0}
    for {set k 0} {$k < $kicks} {incr k} {
        set at [expr {3e-9 + $k * (4.0 + 1.0 / $kicks) * $period}]
        foreach {dt level} [list 0 0 2e-12 [expr {$charge / $width}] $width [expr {$charge / $width}] [expr {$width + 2e-12}] 0] {
            lappend points [format %.5e [expr {$at + $dt}]] $level
        }
    }
    set isfstop [format %.4e [expr {3e-9 + ($kicks + 2) * 4.1 * $period}]]
    write_deck isf isf.sp [list @OSCILLATOR@ [oscillator [source_hold 0]] @DIODES@ [diodes {ib_reg ib_vtoi ib_ptat ib_rbuf}] \
        {*}[band_bits $band] @VCTRL@ 1.0 @KICKS@ [join $points { }] @TSTOP@ $isfstop @MAXSTEP@ [format %.4e [expr {$period / 200.0}]]]
    # device noise at a switched point of the ring's cycle, one .noise a deck
    # Only the input source of each carries an AC value, because ngspice keeps the others in the gain.
    # The ring deck then reads the gain from each tail mirror input to the test port, one source at a time.
    set tail_gains "* Gain from each tail mirror input to the test port
alter inoise acmag = 0
alter itune acmag = 1
ac dec 10 1k 1g
let gain = mag(v(op,on))
wrdata gain_itune.dat gain
alter itune acmag = 0
alter iptat acmag = 1
ac dec 10 1k 1g
let gain = mag(v(op,on))
wrdata gain_iptat.dat gain"
    foreach {label output source ring_ac vtoi_ac gains} [list ring v(op,on) Inoise 1 0 $tail_gains vtoi v(nsense) Vctl 0 1 ""] {
        write_deck noise_$label noise.sp [list @OSCILLATOR@ [oscillator [source_hold $vtoi_ac]] \
            @DIODES@ [diodes {ib_reg ib_vtoi ib_ptat ib_rbuf}] {*}[band_bits $band] @VCTRL@ 1.0 @OUTPUT@ $output \
            @SOURCE@ $source @IAC@ $ring_ac @LABEL@ $label @GAINS@ $gains]
    }
    # longest runs first
    return [list isf {*}$ripples sampler noise_ring noise_vtoi tune]
}

set sample_cycles 14
run_pool [dict get $first $part] [dict create bands second_stage]

# loop part: the plant's parameters alone
if {$part eq "loop"} {
    set params [file join $rundir params.json]
    if {[catch {exec $python -m model.step params --dir $rundir --corner $corner --temp $temp --vddd $vddd --band $band \
            --sample-cycles $sample_cycles --warm-cycles $warm_cycles --sequence [join $sequence ,] --out $params 2>@stderr} output]} {
        fail "loop parameters: $output"
    }
    puts "model: wrote $params from [format %.0f $cpu_total] CPU s of block runs"
    exit 0
}

# ripple part: the supply figures on the plant's loop
if {$part eq "ripple"} {
    set params [file join $rundir params.json]
    if {[catch {exec $python -m model.step params --dir $rundir --corner $corner --temp $temp --vddd $vddd --band $band \
            --sample-cycles $sample_cycles --warm-cycles $warm_cycles --sequence [join $sequence ,] --out $params 2>@stderr} output]} {
        fail "loop parameters: $output"
    }
    puts [measure supply --params $params --labels [join $rippled ,] --ripple $ripple_v \
        --ripple-cycles $ripple_cycles --vddd $vddd --out $params]
    set report [file join $rundir report.txt]
    if {[catch {exec $python -m model.report $params > $report 2>@stderr} message]} { fail "model report: $message" }
    foreach line [split [slurp $report] \n] {
        if {[regexp {^(supply_|crossover_mhz|phase_margin_deg|kd_ua|kv_mhz)} $line]} { puts $line }
    }
    puts "cpu_minutes = [format %.2f [expr {$cpu_total / 60.0}]]"
    puts "model: supply figures at vctrl $vctrl V from this corner's schematic block runs, the other figures of params.json carried"
    exit 0
}

# parameters of this corner
set params [file join $rundir params.json]
puts [measure build --corner $corner --temp $temp --vddd $vddd --band $band --period-s $period --kicks $kicks --kick-charge $charge \
    --ripple $ripple_v --ripple-cycles $ripple_cycles --labels [join $rippled ,] --warm-cycles $warm_cycles --sample-cycles $sample_cycles --sequence [join $sequence ,] --out $params]

# model figures
set report [file join $rundir report.txt]
if {[catch {exec $python -m model.report $params > $report 2>@stderr} message]} { fail "model report: $message" }
set figures [figures [slurp $report]]
need $figures {jitter_ps supply_jitter_ps frac_spur_dbc crossover_mhz phase_margin_deg} "the model report"

# lock time with the logic in the loop
if {$lock} {
    set started [clock milliseconds]
    if {[catch {exec $python -m model.locktime $params --dir [file join $rundir lock] --jobs $jobs 2>@stderr} output]} {
        fail "lock time: $output"
    }
    set lockfig [figures $output]
    need $lockfig {lock_time_us lock_cpu_s rail_settle_us} "the lock-time runs"
    set cpu_total [expr {$cpu_total + [dict get $lockfig lock_cpu_s]}]
    puts [string trim $output]
}

puts [string trim [slurp $report]]
puts "cpu_minutes = [format %.2f [expr {$cpu_total / 60.0}]]"
puts "model: every figure is a model figure from this corner's schematic block runs"
