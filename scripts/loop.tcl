#!/usr/bin/env tclsh
# Closed-loop bench

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc envget {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    fail "$name is not set"
}

# read the options
set options [dict create mode split nint 24 frac 0.3 settle 1000 cycles 32 stepcycles 48 \
    lockcycles 10 stepps 20 gain 0 accinit 0 vctrl 1.0 band -1 range 3 error 0.2 start 8 transistor 0]
foreach {key value} $argv {
    set key [string trimleft $key -]
    if {![dict exists $options $key]} { fail "unknown option -$key" }
    dict set options $key $value
}
dict with options {}

set root [pwd]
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
    return [file join $rundir $name]
}

# REF through 50 Ohm, with a phase step
proc ref_source {tstop tstep stepps} {
    global period tfirst
    set edge 0.3e-9
    set points [list 0 0]
    set count [expr {int(ceil($tstop / $period)) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$tfirst + $k * $period}]
        if {$tstep > 0 && $start >= $tstep} { set start [expr {$start + $stepps * 1e-12}] }
        foreach {dt level} [list 0 0 $edge 1.2 [expr {$period / 2}] 1.2 [expr {$period / 2 + $edge}] 0] {
            lappend points [format %.6e [expr {$start + $dt}]] $level
        }
    }
    return "VREF refsrc 0 PWL([join $points { }])\nRREF refsrc REF 50"
}

# static controls through 1 kOhm
proc static_controls {band gmen} {
    global range nint
    set lines {}
    set levels [list s0 [expr {$range & 1}] s1 [expr {($range >> 1) & 1}] gmen $gmen cpen 0 preset 0 clr 0]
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
proc write_deck {name body control {options "noopiter"}} {
    global header netlist rundir root
    set deck [open [file join $rundir $name.sp] w]
    puts $deck "yardsynth $name"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    puts $deck $body
    puts $deck "\n* operating point from gmin stepping\n.option $options"
    puts $deck ".control\nset num_threads=1\n$control\necho ${name}_done\n.endc\n.end"
    close $deck
}

# run ngspice on a deck in the background
proc start_run {name} {
    global rundir
    set channel [open "|sh -c {cd $rundir && ngspice -b $name.sp > $name.log 2> $name.progress; echo \$?}" r]
    return [list $name $channel [clock milliseconds]]
}

proc finish_run {run} {
    global rundir
    lassign $run name channel started
    set status [string trim [read $channel]]
    catch {close $channel}
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set log [open [file join $rundir $name.log]]
    set text [read $log]
    close $log
    puts "loop: $name took [format %.0f $seconds] s"
    if {$status ne "0" || ![string match *${name}_done* $text] || [regexp -nocase {\nerror|singular matrix|timestep too small} $text]} {
        fail "ngspice failed on $name, see $rundir/$name.log"
    }
    return [list $text $seconds]
}

proc run_now {name} {
    return [finish_run [start_run $name]]
}

# read name = value figures from a log
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)} $line -> key value]} { dict set result $key $value }
    }
    return $result
}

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
proc ring_deck {name bandlines vctrl tstop measures} {
    global maxstep vdd vddd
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
    set control "save v(rop) v(ron)
tran 5p [format %.4e $tstop] 0 [format %.4e $maxstep]
let vd = v(rop) - v(ron)
[string map {xpll. {}} $measures]"
    write_deck $name $body $control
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
VREF refsrc 0 PULSE(0 1.2 4n 0.3n 0.3n 3.7n 8n)
RREF refsrc REF 50
xref vdda vddd 0 REF ib_ref rp rn clk refbuf
xdtc vdda vddd 0 rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc
[join $bits \n]
xlsclk sclkl sclk vddd 0 sg13g2_buf_1
xlcmp sclkc sclk vddd 0 sg13g2_inv_2
XCsw sclk 0 cap_cmim w=4.5u l=4.5u"
    set control "save v(REF) v(sclk)
tran 5p 30n 0 10p
meas tran delay trig v(REF) val=0.6 rise=3 targ v(sclk) val=[expr {$vddd / 2}] fall=3"
    write_deck $name $body $control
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
    if {[catch {exec python3 [file join $root model loopmeasure.py] {*}$args 2>@1} output]} {
        fail "measurement: $output"
    }
    return $output
}

# settling run with behavioural oscillator and dividers
proc settle_run {name f0 v0 kv amp vcm vlock gain accinit gmen tstop} {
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
adac \[ddiv dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] \[ldiv ln4 ln3 ln2 ln1 ln0 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0\] fromlogic
[buffers {div n0 n1 n2 n3 n4 c0 c1 c2 c3 c4 c5 c6 c7}]
.ic v(xpll.vctrl)=$vlock v(xpll.xlf.mid)=$vlock"
    set control "save sclk v(xpll.xsmp.xp) v(xpll.xsmp.xn) v(OUTP) v(OUTN) v(xpll.vctrl) i(VA) i(VD)
tran 5p [format %.4e $tstop] 0 [format %.4e $maxstep]
let vring = v(xpll.xsmp.xp) - v(xpll.xsmp.xn)
let vout = v(OUTP) - v(OUTN)
let ivdda = -i(VA)
let ivddd = -i(VD)
wrdata $name.dat sclk vring vout v(xpll.vctrl) ivdda ivddd"
    write_deck $name $body $control
    return [start_run $name]
}

# transistor run started in lock
proc transistor_run {name vlock gain accinit gmen tstop tstep} {
    global rundir maxstep band stepps
    set logic [build_logic ${name}_logic loop_logic.sv.in $accinit $gain]
    set body "[pll_lines yardsynth]
.include [file join $::root circuits yardsynth.spice]
[ref_source $tstop $tstep $stepps]
[static_controls $band $gmen]
Vdivrst divrstsrc 0 PWL(0 0 [format %.4e [expr {$::tfirst - 3e-9}]] 0 [format %.4e [expr {$::tfirst - 2.95e-9}]] $::vddd)
Rdivrst divrstsrc divrst_n 1k
aadc \[rstl sclkl clkl\] \[drst dsclk dclk\] tologic
alogic \[drst dsclk dclk\] \[dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\]
adac \[dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0\] \[ln4 ln3 ln2 ln1 ln0 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0\] fromlogic
[buffers {n0 n1 n2 n3 n4 c0 c1 c2 c3 c4 c5 c6 c7}]
.ic v(xpll.vctrl)=$vlock v(xpll.xlf.mid)=$vlock
* start-up kick of the ring
Ikick xpll.rop 0 pulse(0 300u 20p 10p 10p 60p)"
    set control "save sclk v(xpll.xsmp.xp) v(xpll.xsmp.xn) v(OUTP) v(OUTN) v(xpll.vctrl) i(VA) i(VD) v(div) v(xpll.rop) v(xpll.ron)
tran 5p [format %.4e $tstop] 0 [format %.4e $maxstep]
let vring = v(xpll.xsmp.xp) - v(xpll.xsmp.xn)
let vout = v(OUTP) - v(OUTN)
let ivdda = -i(VA)
let ivddd = -i(VD)
wrdata $name.dat sclk vring vout v(xpll.vctrl) ivdda ivddd v(div)"
    write_deck $name $body $control
    return [start_run $name]
}

# behavioural loop, every block a stand-in
if {$mode eq "behavioural"} {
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

# preset band of the channel at each corner, as band search finds it on the ring bench
array set preset_band {typical 12 slow 5 fast 21}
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
finish_run [settle_run settle_align $f0 $v0 $kv $amp $vcm $vlock $gain $accinit 0 $alignstop]
set errorinit [expr {round(fmod([preset_residue settle_align] - $error * 16777216.0 + 16777216.0, 16777216.0))}]
puts "loop: residue preset $errorinit for the settling run ($error ring periods of error)"

# settling run, and the transistor run where asked for
# The whole-transistor deck finds no operating point yet, so its run is made only with -transistor 1.
set tstep [expr {$tfirst + ($lockcycles + 2) * $period + 1e-9}]
set tstop [expr {$tstep + ($stepcycles + 1) * $period}]
set settlestop [expr {$tfirst + $settle * 1e-9 + ($cycles + 1) * $period}]
set settling [settle_run settle $f0 $v0 $kv $amp $vcm $vlock $gain $errorinit 1 $settlestop]
if {$transistor} {
    finish_run [transistor_run align $vlock $gain $accinit 0 $alignstop 0]
    set lockinit [expr {round([preset_residue align --with-div --nint $nint])}]
    set inlock [transistor_run inlock $vlock $gain $lockinit 1 $tstop $tstep]
}
lassign [finish_run $settling] text seconds_settle

# measure the settling run
set settle_t0 [expr {($tfirst + $settle * 1e-9) * 1e9}]
set settled [figures [measure [file join $rundir settle.dat] --vdda $vdd --vddd $vddd --ratio $ratio \
    --settle-ns $settle_t0 --cycles $cycles]]
foreach key {locked static_error_ps ref_spur_dbc power_mw out_swing_mvppd} {
    if {![dict exists $settled $key]} { fail "settling run gave no $key" }
    puts "settle_$key = [dict get $settled $key]"
}
puts "settle_cpu_minutes = [format %.2f [expr {$seconds_settle / 60.0}]]"
puts "loop: the settle_ figures come from the settling run (behavioural ring, V-to-I and dividers, other blocks transistors)"
puts "loop: its power leaves out the ring, V-to-I, prescaler and counters, and the logic's cells"

# measure the transistor run
if {$transistor} {
    lassign [finish_run $inlock] text seconds_lock
    set lock_t0 [expr {($tfirst + 2 * $period) * 1e9 - 1.0}]
    set inlocked [figures [measure [file join $rundir inlock.dat] --vdda $vdd --vddd $vddd --ratio $ratio \
        --settle-ns $lock_t0 --cycles $lockcycles --step-ns [expr {$tstep * 1e9}] --step-cycles $stepcycles \
        --step-out [file join $rundir step.csv] --step-ps $stepps --with-div --nint $nint]]
    foreach key {count_ok correction_sign_ok ref_spur_dbc power_mw out_swing_mvppd} {
        if {![dict exists $inlocked $key]} { fail "transistor run gave no $key" }
    }
    set locked [expr {[dict get $settled locked] && [dict get $inlocked count_ok] && [dict get $inlocked correction_sign_ok]}]
    puts "locked = $locked"
    foreach key {static_error_ps ref_spur_dbc power_mw out_swing_mvppd} {
        if {[dict exists $inlocked $key]} { puts "$key = [dict get $inlocked $key]" }
    }
    puts "transistor_cpu_minutes = [format %.2f [expr {$seconds_lock / 60.0}]]"
} else {
    puts "loop: the ten-cycle run on transistors alone was not made, so locked, static_error_ps, ref_spur_dbc, power_mw and out_swing_mvppd are not printed"
}
