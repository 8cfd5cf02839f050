#!/usr/bin/env tclsh
# Closed-loop bench

set bench loop
source [file join [file dirname [info script]] benchlib.tcl]

# read the options
# A settle of 0 takes the model's settling time at this corner.
set options [read_options [dict create mode split nint 24 frac 0.3 settle 0 cycles 10 stepcycles 30 \
    lockcycles 10 stepps 20 gain 0 accinit 0 vctrl 1.0 band -1 range 3 error 0.02 start 8 transistor 1 reuse 0] $argv]
dict with options {}

set root [pwd]
set python [file join $root build venv bin python]
if {![file executable $python]} { fail "no project Python at $python, run make setup" }
set header [envget SIGNOFF_HEADER]
set netlist [envget SIGNOFF_NETLIST]
set rundir [envget SIGNOFF_DIR]
set vdd [envget SIGNOFF_VDD]
set vddd [envget SIGNOFF_VDDD]
set corner [envget SIGNOFF_CORNER typical]
foreach path [list $header $netlist] {
    if {![file exists $path]} { fail "missing $path" }
}
file mkdir $rundir
set ::env(PDK) ihp-sg13g2
file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit [file join $rundir .spiceinit]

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

# compile the logic for d_cosim
proc build_logic {name template accinit gain} {
    global root rundir nint fracword
    set in [open [file join $root benches cosim $template]]
    set text [read $in]
    close $in
    set text [string map [list @NINT@ $nint @FRAC@ $fracword @GAIN@ $gain @ACCINIT@ $accinit] $text]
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
    global range nint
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
    lappend lines "Vpreset presetsrc 0 PWL(0 $::vddd 20p $::vddd 50p 0)" "Rtpreset presetsrc preset 1k"

    # hold the PFD in reset through the operating point, as the logic does until frequency lock
    lappend lines "Vclr clrsrc 0 PWL(0 $::vddd 20p $::vddd 50p 0)" "Rtclr clrsrc clr 1k"

    # enable the Gm as the preset opens
    # A transistor run then starts from the same operating point as the deck that seeded it.
    if {$gmen eq "start"} {
        lappend lines "Vgmen gmensrc 0 PWL(0 0 20p 0 50p $::vddd)" "Rtgmen gmensrc gmen 1k"
    }
    return [join $lines \n]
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

# write a deck
# KLU stays out of the small block decks, whose operating point it turns to nan.
proc write_deck {name body control {options "noopiter klu"}} {
    global header netlist rundir root
    set deck [open [file join $rundir $name.sp] w]
    puts $deck "yardsynth $name"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    puts $deck $body
    puts $deck "\n* solver and operating point\n.option $options"
    puts $deck ".control\nset num_threads=1\n$control\necho ${name}_done\n.endc\n.end"
    close $deck
}

# run ngspice on a deck in the background
# The shell's times builtin gives the run's own CPU time, which the machine's load does not inflate.
proc start_run {name} {
    global rundir
    set channel [open "|sh -c {cd $rundir && ngspice -b $name.sp > $name.log 2> $name.progress; echo \$?; times}" r]
    return [list $name $channel]
}

proc cpu_seconds {lines} {
    set children [lindex [split [string trim $lines] \n] end]
    set total 0.0
    foreach field $children {
        if {![regexp {^(\d+)m([0-9.]+)s$} $field -> minutes seconds]} { fail "cannot read CPU time from '$children'" }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

proc finish_run {run {check 1}} {
    global rundir
    lassign $run name channel
    set output [read $channel]
    catch {close $channel}
    set status [lindex [split [string trim $output] \n] 0]
    set seconds [cpu_seconds $output]
    set log [open [file join $rundir $name.log]]
    set text [read $log]
    close $log
    puts "loop: $name took [format %.0f $seconds] CPU s"
    if {$check && ($status ne "0" || ![string match *${name}_done* $text] || [regexp -nocase {\nerror|singular matrix|timestep too small} $text])} {
        fail "ngspice failed on $name, see $rundir/$name.log"
    }
    return [list $text $seconds $status]
}

proc run_now {name} {
    return [finish_run [start_run $name]]
}

# read name = value figures from a log

# pin the PLL and the logic's buffers
proc pll_lines {top} {
    global vdd vddd
    return "
* supplies
VA vdda 0 $vdd
VD vddd 0 $vddd
VL vddl 0 $vddd

* ADC clock input
ROUT OUTP OUTN 100
COUTP OUTP 0 150f
COUTN OUTN 0 150f

* the PLL
xpll vdda vddd 0 REF OUTP OUTN clk sclk sign div esc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1
+ n0 n1 n2 n3 n4 k0 k1 k2 k3 k4 b0 b1 b2 b3 b4 gmen cpen preset clr divrst_n $top

* logic clocks through kit buffers
xbclk clkl clk vddl 0 sg13g2_buf_1
xbsclk sclkl sclk vddl 0 sg13g2_buf_1
Vrst rstsrc 0 PWL(0 0 [format %.4e [expr {$::tfirst - 5e-9}]] 0 [format %.4e [expr {$::tfirst - 4.95e-9}]] $vddd)
Rrst rstsrc rstl 1k
.model tologic adc_bridge in_low=[expr {$vddd / 2}] in_high=[expr {$vddd / 2}] rise_delay=1p fall_delay=1p
.model fromlogic dac_bridge out_low=0 out_high=$vddd out_undef=0 t_rise=30p t_fall=30p input_load=1e-15"
}

proc buffers {names} {
    set lines {}
    foreach name $names { lappend lines "xb$name $name l$name vddl 0 sg13g2_buf_1" }
    return [join $lines \n]
}

# supplies and bias for a block deck
# The bias pins of the blocks that a deck leaves out end in npn diodes, as in their own blocks.
proc bias_lines {used} {
    global vdd vddd
    set lines [list "* supplies" "VA vdda 0 $vdd" "VD vddd 0 $vddd" "" "* bias" \
        "xbias vdda 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias"]
    foreach pin {ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out} {
        if {$pin ni $used} { lappend lines "XQ$pin $pin $pin 0 0 npn13G2 Nx=1" }
    }
    return [join $lines \n]
}

# ring characterisation on transistors
# Each run holds the preset band at one control voltage, with the ring's loads as on the ring bench.
proc ring_deck {name bandlines vctrl tstop measures {saves ""} {step ""}} {
    global maxstep vdd vddd
    if {$step eq ""} { set step $maxstep }
    set body "
[bias_lines {ib_reg ib_vtoi ib_ptat ib_rbuf}]
xreg vdda 0 vbg ib_reg vreg regulator

* control voltage and band through 1 kOhm
Vctl vctrl 0 $vctrl
$bandlines

* oscillator with its loads: prescaler and output buffer inputs, sampler coupling
xvtoi vdda 0 vctrl ib_vtoi itune vtoi
xring vreg 0 itune ib_ptat b0 b1 b2 b3 b4 rop ron ring
xrbuf vreg 0 rop ron ib_rbuf ap an sp sn ringbuf
XCap ap 0 cap_cmim w=8.16u l=8.16u
XCan an 0 cap_cmim w=8.16u l=8.16u
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* start-up kick of the ring
Ikick rop 0 pulse(0 300u 20p 10p 10p 60p)"
    set control "save v(rop) v(ron) $saves
tran 5p [format %.4e $tstop] 0 [format %.4e $step]
let vd = v(rop) - v(ron)
[string map {xpll. {}} $measures]"
    write_deck $name $body $control noopiter
    return [start_run $name]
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
proc characterise_ring {} {
    global fout band tstart
    set runs [dict create]
    foreach v {0.8 1.0 1.2} {
        set from [format %.4e [expr {$tstart + 4e-9}]]
        set to [format %.4e [expr {$tstart + 10e-9}]]
        set measures "meas tran ta when vd=0 rise=1 td=$from
meas tran tb when vd=0 rise=16 td=$from
meas tran hi max v(xpll.rop) from=$from to=$to
meas tran lo min v(xpll.rop) from=$from to=$to"
        dict set runs $v [ring_deck ring_[string map {. p} $v] [band_lines $band] $v [expr {$tstart + 10e-9}] $measures]
    }
    set points {}
    foreach v {0.8 1.0 1.2} {
        lassign [finish_run [dict get $runs $v]] text
        set values [figures $text]
        foreach key {ta tb hi lo} {
            if {![dict exists $values $key]} { fail "ring run at $v V printed no $key" }
        }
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

# DTC delay at codes 0 and 255 on transistors, for the preset gain
proc dtc_deck {name code} {
    global vdd vddd range
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? $vddd : 0}]
        lappend bits "Vc$bit csrc$bit 0 $level\nRc$bit csrc$bit c$bit 1k"
    }
    foreach bit {0 1} {
        set level [expr {(($range >> $bit) & 1) ? $vddd : 0}]
        lappend bits "Vs$bit ssrc$bit 0 $level\nRs$bit ssrc$bit s$bit 1k"
    }
    set body "
[bias_lines {ib_ref ib_dtc}]

* reference buffer and DTC with the sampling clock's loads
* REF starts at its mean level, so that the buffer's AC coupling starts balanced.
VREF refsrc 0 PWL(0 0.6 0.5n 0.6 0.8n 1.2 4.5n 1.2 4.8n 0 8.5n 0 8.8n 1.2) r=0.8n
RREF refsrc REF 50
xref vdda vddd 0 REF ib_ref rp rn clk refbuf
xdtc vdda vddd 0 rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc
[join $bits \n]
xlsclk sclkl sclk vddd 0 sg13g2_buf_1
xlcmp sclkc sclk vddd 0 sg13g2_inv_2
XCsw sclk 0 cap_cmim w=4.5u l=4.5u"

    # count edges from 4 ns on
    # REF rests at the measuring level until 0.5 ns, so a count from zero can take its first rise or not.
    set control "save v(REF) v(sclk)
tran 5p 30n 0 10p
meas tran delay trig v(REF) val=0.6 td=4n rise=2 targ v(sclk) val=[expr {$vddd / 2}] td=4n fall=2"
    write_deck $name $body $control noopiter
    return [start_run $name]
}

proc dtc_lsb {} {
    set runs [list [dtc_deck dtc_0 0] [dtc_deck dtc_255 255]]
    set delays {}
    foreach run $runs {
        lassign [finish_run $run] text
        set values [figures $text]
        if {![dict exists $values delay]} { fail "DTC run [lindex $run 0] printed no delay" }
        lappend delays [dict get $values delay]
    }
    lassign $delays low high
    set lsb [expr {($high - $low) / 255.0}]
    if {$lsb <= 0} { fail "DTC delay does not rise with its code" }
    puts "loop: DTC delay [format %.1f [expr {$low * 1e12}]] ps at code 0, LSB [format %.3f [expr {$lsb * 1e12}]] ps"
    return $lsb
}

proc measure {args} {
    global root
    if {[catch {exec $::python [file join $root model loopmeasure.py] {*}$args 2>@1} output]} {
        fail "measurement: $output"
    }
    return $output
}

# settling run with behavioural oscillator and dividers
proc settle_run {name f0 v0 kv amp vcm vlock gain accinit gmen tstop {extra ""}} {
    global rundir maxstep vddd nint band
    set logic [build_logic ${name}_logic loop_logic_settle.sv.in $accinit $gain]
    set top [settle_top $f0 $v0 $kv $amp $vcm]
    set body "[pll_lines yardsynth_settle]
.include $top
.include [file join $::root benches behavioural osc_behav.spice]
[ref_source $tstop 0 0]
[static_controls $band $gmen]
Rtdivrst_n divrst_n vddl 1k
aadc \[rstl sclkl clkl %vd(xpll.ap xpll.an)\] \[drst dsclk dclk dring\] tologic
alogic \[dring drst dsclk dclk\] \[ddiv dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\]
adac \[ddiv dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] \[ldiv lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0\] fromlogic
[buffers {div c0 c1 c2 c3 c4 c5 c6 c7}]
.ic v(xpll.vctrl)=$vlock v(xpll.xlf.mid)=$vlock"
    set control "save sclk v(xpll.xsmp.xp) v(xpll.xsmp.xn) v(OUTP) v(OUTN) v(xpll.vctrl) i(VA) i(VD)
tran 5p [format %.4e $tstop] 0 [format %.4e $maxstep]
let vring = v(xpll.xsmp.xp) - v(xpll.xsmp.xn)
let vout = v(OUTP) - v(OUTN)
let ivdda = -i(VA)
let ivddd = -i(VD)
wrdata $name.dat sclk vring vout v(xpll.vctrl) ivdda ivddd"

    # damp trap slightly
    # With plain trap the fast run stopped at 478 ns with a time step too small in the ring buffer's
    # input pair, on a deck that had no circuit fault there.
    write_deck $name $body $control [string trim "noopiter klu xmu=0.4 itl1=500 $extra"]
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
        puts "loop: $name found no operating point with [string trim "noopiter klu xmu=0.4 itl1=500 $extra"]"
    }
    if {$status ne "0" || ![string match *${name}_done* $text] || [regexp -nocase {\nerror|singular matrix|timestep too small} $text]} {
        fail "ngspice failed on $name, see $rundir/$name.log"
    }
    return [list $text $seconds $status]
}

# filter start voltage, or the preset's own where none is given
proc start_voltage {vlock} {
    if {$vlock eq ""} { return "" }
    return ".ic v(xpll.vctrl)=$vlock v(xpll.xlf.mid)=$vlock"
}

# transistor deck started in lock
# Without a prescaler the deck gives the seeds of every other block.
proc transistor_run {name vlock gain accinit gmen tstop tstep {top yardsynth} {seeds ""} {options "itl1=500 klu"} {measures ""}} {
    global rundir maxstep band stepps
    set logic [build_logic ${name}_logic loop_logic.sv.in $accinit $gain]
    if {$top eq "yardsynth"} {
        set topfile [file join $::root circuits yardsynth.spice]
    } else {
        set topfile [variant_top nopre [list xpre ""]]
    }
    set body "[pll_lines $top]
.include $topfile
[nodesets $seeds]
[ref_source $tstop $tstep $stepps]
[static_controls $band $gmen]
Vdivrst divrstsrc 0 PWL(0 0 [format %.4e [expr {$::tfirst - 3e-9}]] 0 [format %.4e [expr {$::tfirst - 2.95e-9}]] $::vddd)
Rdivrst divrstsrc divrst_n 1k
aadc \[rstl sclkl clkl\] \[drst dsclk dclk\] tologic
alogic \[drst dsclk dclk\] \[dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\]
adac \[dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] \[ln4 ln3 ln2 ln1 ln0 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0\] fromlogic
[buffers {n0 n1 n2 n3 n4 c0 c1 c2 c3 c4 c5 c6 c7}]
[start_voltage $vlock]
* start-up kick of the ring
Ikick xpll.rop 0 pulse(0 300u 20p 10p 10p 60p)"
    # operating point alone
    # A 1 ps first step fails at the initial time point at 125 C, while 10 ps gives the same solution.
    if {$tstop < 1e-9} {
        write_deck $name $body "tran 10p 20p" $options
        return [start_run $name]
    }
    if {$measures ne ""} {
        set control "save v(xpll.rop) v(xpll.ron)
tran 5p [format %.4e $tstop] 0 [format %.4e $maxstep]
let vd = v(xpll.rop) - v(xpll.ron)
$measures"
        write_deck $name $body $control $options
        return [start_run $name]
    }
    set control "save sclk v(xpll.xsmp.xp) v(xpll.xsmp.xn) v(OUTP) v(OUTN) v(xpll.vctrl) i(VA) i(VD) v(div) v(xpll.rop) v(xpll.ron)
tran 5p [format %.4e $tstop] 0 [format %.4e $maxstep]
let vring = v(xpll.xsmp.xp) - v(xpll.xsmp.xn)
let vout = v(OUTP) - v(OUTN)
let ivdda = -i(VA)
let ivddd = -i(VD)
wrdata $name.dat sclk vring vout v(xpll.vctrl) ivdda ivddd v(div)"
    write_deck $name $body $control $options
    return [start_run $name]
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
    global netlist
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp -nocase {\n\.subckt prescaler [^\n]*\n(.*?)\n\.ends} $text -> cell]} { fail "no prescaler in $netlist" }
    set diodes {}
    foreach line [split $cell \n] {
        if {[regexp -nocase {^(x\S+) ib_pre ib_pre vss vss (.*)$} $line -> device rest]} {
            lappend diodes "${device}load ib_pre ib_pre 0 0 $rest"
        }
    }
    if {![llength $diodes]} { fail "the prescaler has no diode on ib_pre, so its bias load cannot be copied" }
    set body "[bias_lines {ib_pre}]
[join $diodes \n]"
    write_deck seed_bias $body "tran 10p 20p" $::seedoptions
    return [start_run seed_bias]
}

# prescaler alone with a balanced clock at the ring buffer's common mode
proc prescaler_seed_run {clock mc ibpre} {
    global vdd vddd
    set body "
VA vdda 0 $vdd
VD vddd 0 $vddd
Vclk ap 0 $clock
Vclkn an 0 $clock
Vmc mc 0 $mc
Vib ib_pre 0 $ibpre
Vrst rst_n 0 0
xpre vdda vddd 0 ap an mc rst_n ib_pre pclk prescaler"
    write_deck seed_prescaler $body "tran 10p 20p" $::seedoptions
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
    set ok [expr {$status eq "0" && [string match *[lindex $run 0]_done* $text] && ![regexp -nocase {\nerror|singular matrix|timestep too small|simulation\(s\) aborted} $text]}]
    return [list $ok $text]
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
    set from [format %.4e [expr {$tstart + 8e-9}]]
    set measures "meas tran ta when vd=0 rise=1 td=$from
meas tran tb when vd=0 rise=21 td=$from"
    set runs [dict create]
    foreach v [list [expr {$vguess - 0.05}] [expr {$vguess + 0.05}]] {
        set name whole_[string map {. p - m} [format %.3f $v]]
        dict set runs $v [transistor_run $name $v $gain 0 0 [expr {$tstart + 16e-9}] 0 yardsynth $seeds "itl1=500 klu" $measures]
    }
    set points {}
    dict for {v run} $runs {
        lassign [finish_run $run 0] text seconds status

        # move a run whose operating point failed 15 mV towards the guess, twice at most
        # The operating point under KLU can land on NaN at one filter voltage and converge 15 mV away.
        for {set retry 1} {$retry <= 2 && ![ring_run_ok $status $text]} {incr retry} {
            set v [expr {$v + ($v < $vguess ? 0.015 : -0.015)}]
            puts "loop: whole-deck ring run failed, trying [format %.3f $v] V"
            set name whole_[string map {. p - m} [format %.3f $v]]
            lassign [finish_run [transistor_run $name $v $gain 0 0 [expr {$tstart + 16e-9}] 0 yardsynth $seeds "itl1=500 klu" $measures] 0] text seconds status
        }
        if {![ring_run_ok $status $text]} { fail "the whole-deck ring runs near $v V failed, see $rundir" }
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
    foreach file [lsort [glob [file join $root benches behavioural *.spice]]] { append includes ".include $file\n" }
    set body "[pll_lines yardsynth_behav]
$includes
[ref_source $tstop $tstep $stepps]
[static_controls 16 1]
Rtdivrst_n divrst_n vddl 1k
aadc \[rstl sclkl clkl\] \[drst dsclk dclk\] tologic
alogic \[drst dsclk dclk\] \[dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\]
adac \[dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] \[ln4 ln3 ln2 ln1 ln0 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0\] fromlogic
[buffers {n0 n1 n2 n3 n4 c0 c1 c2 c3 c4 c5 c6 c7}]
.ic v(xpll.vctrl)=$vctrl v(xpll.xlf.mid)=$vctrl"
    set control "save sclk v(xpll.sp) v(xpll.sn) v(OUTP) v(OUTN) v(xpll.vctrl) i(VA) i(VD)
tran 5p [format %.4e $tstop] 0 [format %.4e $maxstep]
let vring = v(xpll.sp) - v(xpll.sn)
let vout = v(OUTP) - v(OUTN)
let ivdda = -i(VA)
let ivddd = -i(VD)
wrdata behavioural.dat sclk vring vout v(xpll.vctrl) ivdda ivddd"
    write_deck behavioural $body $control
    lassign [run_now behavioural] text seconds
    puts [measure [file join $rundir behavioural.dat] --vdda $vdd --vddd $vddd --ratio $ratio \
        --settle-ns [expr {($tfirst + $settle * 1e-9) * 1e9}] --cycles $cycles \
        --step-ns [expr {$tstep * 1e9}] --step-cycles $stepcycles --step-out [file join $rundir step.csv]]
    puts "cpu_minutes = [format %.2f [expr {$seconds / 60.0}]]"
    exit 0
}

# extract the model's loop parameters beside the bench's own runs
# The model bench's loop part runs the block decks behind the step response in its own folder.
set modeldir [file join $rundir model]
set modelstart [clock seconds]
set modelpipe [open "|env SIGNOFF_DIR=$modeldir tclsh [file join $root scripts model.tcl] -part loop -jobs 0.5 2>@1" r]

proc model_params {} {
    global modelpipe modeldir
    if {$modelpipe eq ""} { return [file join $modeldir params.json] }
    set text [read $modelpipe]
    if {[catch {close $modelpipe} message]} { fail "the model's loop part failed: [string trim $text] $message" }
    set modelpipe ""
    foreach line [split [string trim $text] \n] { puts "loop: $line" }
    set params [file join $modeldir params.json]
    if {![file exists $params]} { fail "the model's loop part wrote no $params" }
    return $params
}

# preset band of the channel at each corner, as band search finds it on the ring bench
array set preset_band {typical 13 slow 6 fast 23}
if {$band < 0} {
    if {![info exists preset_band($corner)]} { fail "no preset band for corner $corner" }
    set band $preset_band($corner)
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
if {!$reuse} { set settlealignrun [settle_run {*}$settlealign] }

# The step falls half a period after a REF edge, so that every corner's first sampling edge after
# it is the first stepped one (REF to sclk takes up to 1.07 ns at slow).
set tstep [expr {$tfirst + ($lockcycles + 2.5) * $period}]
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
        lassign [characterise_whole_ring $vlock $gain $seeds] f0 v0 kv vlock
    }
}

# settling time from the model, with its margin, unless -settle gives it
if {$settle <= 0} {
    set params [model_params]
    if {[catch {exec $python -m model.step settle $params --ratio $ratio --error $error 2>@stderr} output]} {
        fail "model settling time: $output"
    }
    set modelfig [figures $output]
    if {![dict exists $modelfig settle_ns]} { fail "the model printed no settle_ns" }
    set settle [dict get $modelfig settle_ns]
    puts "loop: the settling run settles for $settle ns, the model's time from [format %.2f $error] ring periods with its margin"
}
set settlestop [expr {$tfirst + $settle * 1e-9 + ($cycles + 1) * $period}]

# align the transistor ring's edges beside the settling run
# The run is made at the whole deck's channel voltage, and the phase that the ring gains at the
# settled voltage by the aligned edge is added from Kv afterwards.
if {$transistor && $opfailure eq ""} {
    set alignrun [transistor_run align $vlock $gain $accinit 0 $alignstop 0 yardsynth $seeds]
}

# settling run
# With -reuse 1 a finished settling run in the same folder is measured again instead of rerun.
set settlecpu [file join $rundir settle.cpu]
if {$reuse && [file exists $settlecpu] && [file exists [file join $rundir settle.dat]]} {
    set in [open $settlecpu]
    set seconds_settle [string trim [read $in]]
    close $in
    puts "loop: reusing the settling run in $rundir"
} else {
    settle_finished $settlealignrun {*}$settlealign
    set errorinit [expr {round(fmod([preset_residue settle_align] - $error * 16777216.0 + 16777216.0, 16777216.0))}]
    puts "loop: residue preset $errorinit for the settling run ($error ring periods of error)"
    lassign [settle_finished "" settle $f0 $v0 $kv $amp $vcm $vlock $gain $errorinit start $settlestop] text seconds_settle
    set out [open $settlecpu w]
    puts $out $seconds_settle
    close $out
}

# measure the settling run
set settle_t0 [expr {($tfirst + $settle * 1e-9) * 1e9}]
set settled [figures [measure [file join $rundir settle.dat] --vdda $vdd --vddd $vddd --ratio $ratio \
    --settle-ns $settle_t0 --cycles $cycles]]
foreach key {locked static_error_ps ref_spur_dbc power_mw out_swing_mvppd phase_offset_ps vctrl_v} {
    if {![dict exists $settled $key]} { fail "settling run gave no $key" }
    puts "settle_$key = [dict get $settled $key]"
}
puts "settle_cpu_minutes = [format %.2f [expr {$seconds_settle / 60.0}]]"
if {!$transistor} {
    model_params
    puts "loop: the settle_ figures come from the settling run (behavioural ring, V-to-I and dividers, other blocks transistors)"
    puts "loop: the transistor run was not made, so locked and the plain figures are not printed"
    exit 0
}

if {$opfailure ne ""} { fail "$opfailure, so the transistor run was not made" }

# whole deck at the settled filter voltage
set vsettled [dict get $settled vctrl_v]
set offset [expr {[dict get $settled phase_offset_ps] * 1e-12}]

# residue preset for the settled phase offset
finish_run $alignrun
set residue [preset_residue align --with-div --nint $nint]
set gained [expr {($tfirst + 3 * $period) * $kv * ($vsettled - $vlock) / $fout}]
puts "loop: the ring gains [format %.2f [expr {$gained * 1e12}]] ps by the aligned edge at [format %.5f $vsettled] V"
set lockinit [expr {round(fmod($residue + ($gained - $offset) / $tring * 16777216.0 + 2 * 16777216.0, 16777216.0))}]
puts "loop: residue preset $lockinit for the transistor run ([format %.2f [expr {$offset * 1e12}]] ps of phase offset)"

# transistor run started in lock, ten cycles and then the phase step
lassign [finish_run [transistor_run inlock $vsettled $gain $lockinit start $tstop $tstep yardsynth $seeds]] text seconds_lock
set lock_t0 [expr {($tfirst + 2 * $period) * 1e9 - 1.0}]
set inlocked [figures [measure [file join $rundir inlock.dat] --vdda $vdd --vddd $vddd --ratio $ratio \
    --settle-ns $lock_t0 --cycles $lockcycles --step-ns [expr {$tstep * 1e9}] --step-cycles $stepcycles \
    --step-out [file join $rundir step.csv] --step-ps $stepps --with-div --nint $nint]]
foreach key {count_ok correction_sign_ok static_error_ps ref_spur_dbc power_mw out_swing_mvppd phase_offset_ps window_ptp_ps} {
    if {![dict exists $inlocked $key]} { fail "transistor run gave no $key" }
}
set locked [expr {[dict get $settled locked] && [dict get $inlocked count_ok] && [dict get $inlocked correction_sign_ok]}]
puts "locked = $locked"
foreach key {count_ok correction_sign_ok static_error_ps phase_offset_ps window_ptp_ps ref_spur_dbc power_mw out_swing_mvppd} {
    puts "$key = [dict get $inlocked $key]"
}
puts "transistor_cpu_minutes = [format %.2f [expr {$seconds_lock / 60.0}]]"

# model against the transistors on the phase step
set params [model_params]
if {[catch {exec $python -m model.step compare $params [file join $rundir step.csv] --ratio $ratio --step-ps $stepps \
        --vctrl $vsettled --run [file join $rundir inlock.dat] --vddd $vddd --lead [expr {$lockcycles + 3}] \
        --before $lockcycles --state --offset-ps [expr {$offset * 1e12}] --table 2>@stderr} output]} {
    fail "model comparison: $output"
}
set compared [figures $output]
if {![dict exists $compared model_error_pct]} { fail "the model comparison printed no model_error_pct" }
puts "model_error_pct = [dict get $compared model_error_pct]"
puts "loop: the settle_ figures come from the settling run (behavioural ring, V-to-I and dividers, other blocks transistors)"
puts "loop: locked combines the settling run's lock with the transistor run's divider count and correction sign"
puts "loop: the other plain figures come from the transistor run (every block transistors), its ten cycles before the step"
puts "loop: power_mw counts both rails of the PLL and leaves out the logic's cells"
puts "loop: model_error_pct compares the transistor run's step response with the model's plant on this corner's block runs"
