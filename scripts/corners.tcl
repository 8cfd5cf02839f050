# Corner headers for runs outside signoff

# corner table, as signoff/yardsynth.limits.toml gives it
array set ::corners {
    typical {tt typ typ typ tt 25 2.5 1.2}
    slow {ss wcs wcs wcs ss 125 2.375 1.14}
    fast {ff bcs bcs bcs ff -40 2.625 1.26}
}

# crossings of the same ranges, run outside signoff
array set ::corners {
    slow_cold {ss wcs wcs wcs ss -40 2.375 1.14}
    fast_hot {ff bcs bcs bcs ff 125 2.375 1.14}
    ss_bcs {ss bcs bcs bcs ss 25 2.5 1.2}
    ff_wcs {ff wcs wcs wcs ff 25 2.5 1.2}
    fast_hot_high {ff bcs bcs bcs ff 125 2.625 1.26}
}

# write the models, temperature and supplies of a corner
proc write_header {corner path} {
    if {![info exists ::corners($corner)]} { error "unknown corner $corner" }
    lassign $::corners($corner) mos res cap hbt dio temp vdd vddd
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set out [open $path w]
    puts $out "* $corner"
    puts $out ".lib $models/cornerMOSlv.lib mos_$mos"
    puts $out ".lib $models/cornerMOShv.lib mos_$mos"
    puts $out ".lib $models/cornerRES.lib res_$res"
    puts $out ".lib $models/cornerCAP.lib cap_$cap"
    puts $out ".lib $models/cornerHBT.lib hbt_$hbt"
    puts $out ".lib $models/cornerDIO.lib dio_$dio"
    puts $out ".temp $temp"
    puts $out ".param vdd=$vdd"
    puts $out ".param vddd=$vddd"
    close $out
    return [list $vdd $vddd]
}
