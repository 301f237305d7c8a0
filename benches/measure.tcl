namespace eval measure {
    variable vr_range {0.06 0.25}
    variable iout_range {8.0 45.0}
}

proc measure::number {text} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "not a number: '$text'"
    }
    return [expr {double($text)}]
}

# name = number lines of an ngspice log; a figure line with a garbled value is an error
proc measure::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string match -nocase {[-+0-9.]*} $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                dict set result $name [number $value]
            }
        }
    }
    return $result
}

# the core runs when vr and every output are in range
proc measure::running {vr currents} {
    variable vr_range
    variable iout_range
    if {[llength $currents] == 0} {
        error "no output currents"
    }
    lassign $vr_range low high
    if {$vr < $low || $vr > $high} {
        return 0
    }
    lassign $iout_range low high
    foreach current $currents {
        if {$current < $low || $current > $high} {
            return 0
        }
    }
    return 1
}

# lines "search CODE VR_V I1_UA I2_UA I3_UA I4_UA" from the search run
proc measure::search_rows {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {![string match "search *" $line]} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != 6} {
            error "garbled search line: '$line'"
        }
        set values {}
        foreach field $fields {
            lappend values [number $field]
        }
        set code [expr {int([lindex $values 0])}]
        if {$code < 0 || $code > 15} {
            error "code out of range: '$line'"
        }
        dict set rows $code [lrange $values 1 end]
    }
    if {[dict size $rows] != 16} {
        error "the search gave [dict size $rows] of 16 codes"
    }
    return $rows
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# code whose mean output is nearest the target, among codes where the core runs;
# -1 when none runs
proc measure::pick_code {rows target} {
    set best -1
    set best_error 0.0
    foreach code [lsort -integer [dict keys $rows]] {
        set currents [lassign [dict get $rows $code] vr]
        if {![running $vr $currents]} {
            continue
        }
        set error [expr {abs([mean $currents] - $target)}]
        if {$best < 0 || $error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "worst of nothing"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs([number $value]))}]
    }
    return $worst
}

# worst error in percent of a list of currents from a target
proc measure::worst_error_pct {currents target} {
    set errors {}
    foreach current $currents {
        lappend errors [expr {100.0 * ($current - $target) / $target}]
    }
    return [worst_abs $errors]
}

# the pass current from the string's block run, v(fb)/R_string, and each output's error from the
# current that vr sets across the string, ipass*vr/v(fb); volts, ohms and uA
proc measure::transfer {vr vfb rstring currents} {
    foreach value [list $vr $vfb $rstring] {
        if {[number $value] <= 0} {
            error "transfer needs positive vr, v(fb) and string resistance, not $value"
        }
    }
    if {[llength $currents] == 0} {
        error "no output currents"
    }
    set ipass [expr {$vfb / $rstring * 1e6}]
    set ideal [expr {$ipass * $vr / $vfb}]
    return [dict create ipass_ua $ipass ideal_ua $ideal transfer_err_pct [worst_error_pct $currents $ideal]]
}

# injection in nA from the held start-up leaf's two port currents, whichever their sign
proc measure::injection {figures} {
    set total 0.0
    foreach name {inject_nb_na inject_ncas_na} {
        if {![dict exists $figures $name]} {
            error "held start-up run printed no $name"
        }
        set total [expr {$total + abs([dict get $figures $name])}]
    }
    return $total
}

# the block order of the budget's line "ranking: a > b > c > d"
proc measure::budget_ranking {text} {
    foreach line [split $text \n] {
        if {[regexp {^ranking:\s*(.+)$} $line -> order]} {
            set blocks {}
            foreach block [split $order >] {
                set block [string trim $block]
                if {![regexp {^[a-z]+$} $block]} {
                    error "garbled ranking line: '$line'"
                }
                lappend blocks $block
            }
            if {[llength $blocks] < 2 || [llength [lsort -unique $blocks]] != [llength $blocks]} {
                error "garbled ranking line: '$line'"
            }
            return $blocks
        }
    }
    error "no ranking line"
}

# block of a noise source named after its instance path
proc measure::block_of {source} {
    set path [string tolower $source]
    foreach {pattern block} {
        *.xcore.* core *.xstart.* core *.xota.* ota *.xvtoi.* string *.xbank.* mirrors
    } {
        if {[string match $pattern $path]} {
            return $block
        }
    }
    return ""
}

# per-block densities from ngspice's "onoise.SOURCE = VALUE" lines of one frequency point;
# parts of a device (its _1overf, _id, ... vectors) are skipped, totals are added in power
proc measure::contributions {text} {
    set sums [dict create core 0.0 ota 0.0 string 0.0 mirrors 0.0]
    set seen 0
    foreach line [split $text \n] {
        if {![regexp {^\s*onoise[._](\S+)\s*=\s*(\S+)\s*$} $line -> source value]} {
            continue
        }
        if {$source in {spectrum total}} {
            continue
        }
        set block [block_of $source]
        if {$block eq ""} {
            continue
        }
        # a part of a device: an on switch with no drain voltage gives nan for its channel part
        if {[regexp {[._](1overf|thermal|id|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb|corl|shot|flicker|fn)$} $source]} {
            continue
        }
        set value [number $value]
        dict set sums $block [expr {[dict get $sums $block] + $value * $value}]
        incr seen
    }
    if {$seen == 0} {
        error "no noise source of the IP in the report"
    }
    dict for {block power} $sums {
        dict set sums $block [expr {sqrt($power)}]
    }
    return $sums
}

# blocks in falling order of contribution
proc measure::ranking {sums} {
    return [dict keys [lsort -stride 2 -index 1 -real -decreasing $sums]]
}

proc measure::ranking_match {budget sums} {
    return [expr {[ranking $sums] eq $budget ? 1 : 0}]
}

# columns "time i1 i2 ..." as wrdata writes them (time repeated before each column)
proc measure::waveform {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || [llength $fields] % 2} {
            error "garbled waveform line: '$line'"
        }
        set row [list [number [lindex $fields 0]]]
        foreach {time value} $fields {
            lappend row [number $value]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "waveform has [llength $rows] points"
    }
    return $rows
}

# time after start from which every column stays within tolerance of its final value
proc measure::settle_time {rows start tolerance} {
    set final [lrange [lindex $rows end] 1 end]
    set settled [lindex $rows 0 0]
    set outside 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$outside} {
            set settled $time
            set outside 0
        }
        foreach value [lrange $row 1 end] target $final {
            if {abs($value - $target) > $tolerance * abs($target)} {
                set outside 1
            }
        }
    }
    return [expr {max(0.0, $settled - $start)}]
}

# time after start until every output stays within tolerance of its final current, from the
# points after start; -1 when an output ends under floor, since a dead output settles at once
proc measure::wake_time {rows start tolerance floor} {
    set final [lrange [lindex $rows end] 1 end]
    if {[llength $final] == 0} {
        error "no output columns"
    }
    foreach current $final {
        if {abs($current) < $floor} {
            return -1
        }
    }
    return [settle_time [window $rows $start [lindex $rows end 0]] $start $tolerance]
}

# rows with from <= time <= to
proc measure::window {rows from to} {
    set kept {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} {
            lappend kept $row
        }
    }
    if {[llength $kept] < 2} {
        error "window $from to $to holds [llength $kept] points"
    }
    return $kept
}

# the row at or just before time
proc measure::at_time {rows time} {
    set found ""
    foreach row $rows {
        if {[lindex $row 0] > $time} {
            break
        }
        set found $row
    }
    if {$found eq ""} {
        error "no point at or before $time"
    }
    return $found
}

# first time at which every column has reached fraction of its reference;
# references and columns in the same order
proc measure::first_reach {rows references fraction} {
    foreach row $rows {
        set reached 1
        foreach value [lrange $row 1 end] reference $references {
            if {$reference eq "" || $value eq ""} {
                error "column count differs from the references"
            }
            if {abs($value) < $fraction * abs($reference)} {
                set reached 0
                break
            }
        }
        if {$reached} {
            return [lindex $row 0]
        }
    }
    error "never reached [expr {100 * $fraction}]% of the references"
}

# sample standard deviation, n - 1
proc measure::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma of $count values"
    }
    set average [mean [lmap value $values {number $value}]]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# vectors as wrdata writes an ac plot: "freq re im" for each vector on every line
proc measure::spectra {text count} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 * $count} {
            error "garbled spectrum line: '$line'"
        }
        set values [lmap field $fields {number $field}]
        set frequency [lindex $values 0]
        set row [list $frequency]
        foreach {scale real imaginary} $values {
            if {$scale != $frequency} {
                error "frequencies differ on one line: '$line'"
            }
            lappend row $real $imaginary
        }
        if {[llength $rows] > 0 && $frequency <= [lindex $rows end 0]} {
            error "frequency does not rise at '$line'"
        }
        if {$frequency <= 0} {
            error "frequency not positive at '$line'"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "spectrum has [llength $rows] points"
    }
    return $rows
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

# loop gain from double injection at one break, the injector between the driving side (fb)
# and the load side (inn). voltage: rows "f fb inn" with the series source at 1 V; current:
# rows "f ibreak" with 1 A into fb, where ibreak flows from inn to fb through the source
proc measure::loop_gain {voltage current} {
    if {[llength $voltage] != [llength $current]} {
        error "the two injections have [llength $voltage] and [llength $current] points"
    }
    set gain {}
    foreach vrow $voltage irow $current {
        lassign $vrow frequency fb_re fb_im inn_re inn_im
        lassign $irow ifrequency ib_re ib_im
        if {$ifrequency != $frequency} {
            error "the two injections differ in frequency at $frequency"
        }
        set tv [cdiv [list [expr {-$fb_re}] [expr {-$fb_im}]] [list $inn_re $inn_im]]
        lassign [cdiv {-1.0 0.0} [list $ib_re $ib_im]] ti_re ti_im
        set ti [list [expr {$ti_re - 1.0}] $ti_im]
        lassign [cmul $tv $ti] numerator_re numerator_im
        set numerator [list [expr {$numerator_re - 1.0}] $numerator_im]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend gain [list $frequency {*}[cdiv $numerator $denominator]]
    }
    return $gain
}

# magnitude in dB and phase in degrees, the phase unwrapped from the lowest frequency
proc measure::bode {gain} {
    set rows {}
    set previous {}
    foreach row $gain {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "loop gain is zero at $frequency"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend rows [list [expr {log10($frequency)}] [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $rows
}

# points where column crosses level, as {fraction index}, interpolated linearly in log f
proc measure::crossings {rows column level} {
    set found {}
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        set here [expr {[lindex $rows $index $column] - $level}]
        set next [expr {[lindex $rows $index+1 $column] - $level}]
        if {($here > 0 && $next <= 0) || ($here < 0 && $next >= 0)} {
            lappend found [list [expr {$here / ($here - $next)}] $index]
        }
    }
    return $found
}

proc measure::at {rows index fraction column} {
    set here [lindex $rows $index $column]
    return [expr {$here + $fraction * ([lindex $rows $index+1 $column] - $here)}]
}

# ugf is the highest frequency where the gain passes 0 dB, pm the worst margin over every
# such point, gain margin the worst over every crossing of -180 + k*360 deg; a figure with
# no crossing is left out
proc measure::loop_figures {gain} {
    set rows [bode $gain]
    lassign [lindex $gain 0] frequency real
    if {$real <= 0} {
        error "loop gain is not negative feedback at $frequency Hz"
    }
    set figures [dict create dc_gain_db [lindex $rows 0 1]]

    set unity [crossings $rows 1 0.0]
    if {[llength $unity] > 0} {
        set margins {}
        foreach crossing $unity {
            lassign $crossing fraction index
            lappend margins [expr {180.0 + [at $rows $index $fraction 2]}]
        }
        lassign [lindex $unity end] fraction index
        set ugf [expr {10 ** [at $rows $index $fraction 0]}]
        dict set figures ugf_mhz [expr {$ugf / 1e6}]
        dict set figures pm_deg [tcl::mathfunc::min {*}$margins]

        set target [expr {log10(10.0 * $ugf)}]
        for {set index 0} {$index < [llength $rows] - 1} {incr index} {
            set low [lindex $rows $index 0]
            set high [lindex $rows $index+1 0]
            if {$target >= $low && $target <= $high} {
                set db [at $rows $index [expr {($target - $low) / ($high - $low)}] 1]
                dict set figures atten_10x_db [expr {-$db}]
                break
            }
        }
    }

    set phases [lmap row $rows {lindex $row 2}]
    set lowest [expr {int(floor(([tcl::mathfunc::min {*}$phases] - 180.0) / 360.0))}]
    set highest [expr {int(ceil(([tcl::mathfunc::max {*}$phases] - 180.0) / 360.0))}]
    set margins {}
    for {set turn $lowest} {$turn <= $highest} {incr turn} {
        foreach crossing [crossings $rows 2 [expr {180.0 + 360.0 * $turn}]] {
            lassign $crossing fraction index
            lappend margins [expr {-[at $rows $index $fraction 1]}]
        }
    }
    dict set figures crossings_180 [llength $margins]
    if {[llength $margins] > 0} {
        dict set figures gain_margin_db [tcl::mathfunc::min {*}$margins]
    }
    return $figures
}

# wrong-way excursion at each code change, worst column: a change whose settled value rises is
# judged by how far a column dips under its value at the change, one that falls by how far it
# rises over it, and one that ends where it began by either. Each change's span runs to the next
# change, or to the end, and its last point is taken as settled.
proc measure::wrong_way {rows changes} {
    if {[llength $changes] == 0} {
        error "no code changes"
    }
    set width [llength [lindex $rows 0]]
    if {$width < 2} {
        error "no output columns"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "rows of [llength $row] and $width columns"
        }
    }
    set end [lindex $rows end 0]
    set result {}
    foreach change $changes next [lrange $changes 1 end] {
        if {$next eq ""} {
            set next $end
        } elseif {$next <= $change} {
            error "code changes out of order at $change"
        }
        set before [lrange [at_time $rows $change] 1 end]
        set span [window $rows $change $next]
        set settled [lrange [lindex $span end] 1 end]
        set worst 0.0
        for {set column 0} {$column < $width - 1} {incr column} {
            set values [lmap row $span {lindex $row $column+1}]
            set start [lindex $before $column]
            set dip [expr {$start - [tcl::mathfunc::min {*}$values]}]
            set bump [expr {[tcl::mathfunc::max {*}$values] - $start}]
            set final [lindex $settled $column]
            if {$final > $start} {
                set excursion $dip
            } elseif {$final < $start} {
                set excursion $bump
            } else {
                set excursion [expr {max($dip, $bump)}]
            }
            set worst [expr {max($worst, $excursion)}]
        }
        lappend result $worst
    }
    return $result
}
