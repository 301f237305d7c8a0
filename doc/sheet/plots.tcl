# plots: data files and gnuplot scripts under build/datasheet, pictures under doc/plots
proc sheet::gnuplot {name key script} {
    variable root
    set work [file join $root build datasheet]
    set path [file join $work $name.gp]
    set picture [file join $root $sheet::output_dir plots $name.png]
    file mkdir [file dirname $picture]
    sweeps::spill $path "set terminal pngcairo size 640,400 font 'sans,9'\nset output '$picture'\nset grid\nset key inside $key box opaque\n$script"
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }
}

proc sheet::data {name rows} {
    variable root
    set path [file join $root build datasheet $name.dat]
    sweeps::spill $path "[join [lmap row $rows {join $row { }}] \n]\n"
    return $path
}

# the model as a line and the transistor points on it, a colour a corner, from rows
# {corner x source y}
proc sheet::model_series {rows name} {
    set series {}
    set index 0
    foreach corner [corners_in $rows] {
        incr index
        set model {}
        set points {}
        foreach row [at_corner $rows $corner] {
            lassign $row - x source y
            if {$source eq "model"} {
                lappend model [list $x $y]
            } else {
                lappend points [list $x $y]
            }
        }
        lappend series "'[data ${name}_model_$corner $model]' with lines linecolor $index title '$corner' noenhanced"
        lappend series "'[data ${name}_points_$corner $points]' with points linecolor $index pointtype 7 notitle"
    }
    return [join $series {, }]
}

proc sheet::plot_temperature {temperature} {
    set rows {}
    foreach row [dict get $temperature rows] {
        lassign $row corner vdd temp source current
        if {abs($vdd - 1.8) < 1e-6} {
            lappend rows [list $corner $temp $source $current]
        }
    }
    gnuplot temperature {left top} "set xrange \[-45:90\]\nset xlabel 'temperature, C'\nset ylabel 'output current, uA'\nset title 'trimmed output current at 1.8 V (lines: model, points: transistors)'\nplot [model_series $rows temperature]\n"
}

proc sheet::plot_codes {codes} {
    gnuplot codes {left top} "set xlabel 'trim code'\nset ylabel 'output current, uA'\nset title 'output current at 27 C and 1.8 V (lines: model, points: transistors)'\nset xrange \[-0.5:15.5\]\nplot [model_series [dict get $codes rows] codes]\n"
}

proc sheet::plot_spectrum {spectrum} {
    set series {}
    set index 0
    foreach corner [corners_in [dict get $spectrum rows]] {
        incr index
        set rows [lmap row [at_corner [dict get $spectrum rows] $corner] {
            list [lindex $row 1] [tcl::mathfunc::max {*}[lrange $row 2 end]]
        }]
        lappend series "'[data spectrum_$corner [lsort -real -index 0 $rows]]' with lines linecolor $index title '$corner' noenhanced"
    }
    gnuplot spectrum {right top} "set logscale xy\nset format x '10^{%T}'\nset xlabel 'frequency, Hz'\nset ylabel 'output noise, pA/rtHz'\nset title 'worst output current noise'\nplot [join $series {, }]\n"
}

proc sheet::plot_loop {loop} {
    set gains {}
    set phases {}
    set index 0
    foreach corner [corners_in [dict get $loop rows]] {
        incr index
        set path [data loop_$corner [lmap row [lsort -real -index 1 [at_corner [dict get $loop rows] $corner]] {lrange $row 1 end}]]
        lappend gains "'$path' using 1:2 with lines linecolor $index title '$corner' noenhanced"
        lappend phases "'$path' using 1:3 with lines linecolor $index notitle"
    }
    gnuplot loop {right top} "set multiplot layout 2,1\nset logscale x\nset format x '10^{%T}'\nset ylabel 'gain, dB'\nset title 'V-to-I loop gain and phase'\nplot [join $gains {, }]\nset xlabel 'frequency, Hz'\nset ylabel 'phase, deg'\nunset title\nunset key\nplot [join $phases {, }]\nunset multiplot\n"
}

proc sheet::plot_startup {startup} {
    set series {}
    set index 0
    foreach corner [corners_in [dict get $startup rows]] {
        incr index
        set path [data startup_$corner [lmap row [at_corner [dict get $startup rows] $corner] {lrange $row 1 end}]]
        foreach column {3 4 5 6} {
            set title [expr {$column == 3 ? "title '$corner, outputs' noenhanced" : "notitle"}]
            lappend series "'$path' using 1:$column with lines linecolor $index $title"
        }
        lappend series "'$path' using 1:2 axes x1y2 with lines dashtype 2 linecolor $index title '$corner, vdd' noenhanced"
    }
    gnuplot startup {right bottom} "set xlabel 'time, us'\nset ylabel 'output current, uA'\nset y2label 'vdd, V'\nset y2tics\nset y2range \[0:2\]\nset xrange \[0:60\]\nset title 'start-up on a 10 us supply ramp'\nplot [join $series {, }]\n"
}


proc sheet::plot_mix_step {step} {
    set series {}
    set index 0
    foreach corner [corners_in [dict get $step rows]] {
        incr index
        set path [data mix_step_$corner [lmap row [at_corner [dict get $step rows] $corner] {lrange $row 1 end}]]
        lappend series "'$path' using 1:2 with lines linecolor $index title '$corner, iout1' noenhanced"
        lappend series "'$path' using 1:3 axes x1y2 with lines dashtype 2 linecolor $index title '$corner, imix' noenhanced"
    }
    gnuplot mix_step {right center} "set xlabel 'time, us'\nset ylabel 'iout1, uA'\nset y2label 'imix, uA'\nset y2tics\nset title 'iout1 and imix while the mixer code steps 00 to 11 and back'\nplot [join $series {, }]\n"
}

proc sheet::plot_ptat {ptat} {
    set series {}
    set index 0
    foreach corner [corners_in [dict get $ptat rows]] {
        incr index
        set points {}
        foreach row [at_corner [dict get $ptat rows] $corner] {
            lassign $row - vdd temp source current
            if {abs($vdd - 1.8) < 1e-6} {
                lappend points [list $temp $current]
            }
        }
        set points [lsort -real -index 0 $points]
        set room [lsearch -inline -exact -real -index 0 $points 27]
        if {$room eq ""} {
            error "ptat.csv has no point at 27 C and 1.8 V at $corner"
        }
        set ideal [lmap point $points {
            list [lindex $point 0] [expr {[lindex $room 1] * ([lindex $point 0] + 273.15) / 300.15}]
        }]
        lappend series "'[data ptat_$corner $points]' with linespoints linecolor $index pointtype 7 title '$corner' noenhanced"
        lappend series "'[data ptat_ideal_$corner $ideal]' with lines dashtype 2 linecolor $index notitle"
    }
    gnuplot ptat {left top} "set xlabel 'temperature, C'\nset ylabel 'iptat, uA'\nset xrange \[-45:90\]\nset title 'iptat at 1.8 V (dashed: the ideal law through 27 C)'\nplot [join $series {, }]\n"
}
