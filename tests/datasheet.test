package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root doc datasheet.tcl]

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set work [makeDirectory datasheet_work]

proc near {a b} {expr {abs($a - $b) < 1e-9 * max(1.0, abs($b))}}

# limits as signoff's table writes them
test limit-1 {an upper, a lower and a two-sided limit} -body {
    list [sheet::parse_limit "at most 40"] [sheet::parse_limit "at least 55"] [sheet::parse_limit "at least 0.3, at most 3"]
} -result {{{} 40.0} {55.0 {}} {0.3 3.0}}
test limit-2 {a garbled limit fails} -body {
    sheet::parse_limit "below 40"
} -returnCodes error -result {garbled limit 'below 40'}
test limit-3 {a garbled bound fails} -body {
    sheet::parse_limit "at most forty"
} -returnCodes error -match glob -result {not a number*}
test limit-4 {two upper bounds fail} -body {
    sheet::parse_limit "at most 3, at most 4"
} -returnCodes error -result {garbled limit 'at most 3, at most 4'}
test margin-1 {max row: limit less value} -body {
    sheet::margin "at most 40" 13.5
} -result 26.5
test margin-2 {min row: value less limit} -body {
    sheet::margin "at least 55" 91.0
} -result 36.0
test margin-3 {a missed max row is negative} -body {
    sheet::margin "at most 1" 1.5
} -result -0.5
test margin-4 {two bounds: the nearer one, either side} -body {
    list [sheet::margin "at least 0.3, at most 3" 2.5] [sheet::margin "at least 0.3, at most 3" 0.5]
} -result {0.5 0.2}

# the figures table from two recorded runs
proc rows_table {rows} {
    dict create target record commit 1a2b3c4 sources {schematic} rows $rows
}
set rows_a {{{noise at 1 kHz} {at most 40} 13.5 pA/rtHz ff_hot 12.4 13.5 {met}}
            {{phase margin} {at least 55} 91.2 deg ss_rlow 91.2 93.2 {met}}
            {{model noise} {at most 2} {} dB {} {} {} {not measured}}}
set rows_b {{{noise at 1 kHz} {at most 40} 14.0 pA/rtHz ss_rlow 12.9 14.0 {met}}
            {{phase margin} {at least 55} 54.0 deg ff_hot 54.0 92.0 {missed}}
            {{model noise} {at most 2} 0.5 dB tt 0.1 0.5 {met}}}
test table-1 {worst of each run, the smaller margin, the extracted range} -body {
    set text [sheet::figures_table [rows_table $rows_a] [rows_table $rows_b]]
    lrange [split $text \n] 2 end
} -result {{| noise at 1 kHz | at most 40 | pA/rtHz | 13.5 (ff_hot) | 14 (ss_rlow) | 12.9 to 14 | 26 | met |} {| phase margin | at least 55 | deg | 91.2 (ss_rlow) | 54 (ff_hot) | 54 to 92 | -1 (missed) | missed |} {| model noise | at most 2 | dB | none | 0.5 (tt) | 0.1 to 0.5 | 1.5 | met |}}
test table-2 {the same runs the other way round give the same margins} -body {
    set text [sheet::figures_table [rows_table $rows_b] [rows_table $rows_a]]
    lmap line [lrange [split $text \n] 2 end] {lindex [split $line |] 7}
} -result {{ 26 } { -1 (missed) } { 1.5 }}
test table-3 {runs with other rows fail} -body {
    sheet::figures_table [rows_table $rows_a] [rows_table [lrange $rows_b 0 1]]
} -returnCodes error -result {the schematic run has 3 rows and the extracted run 2}
test table-4 {runs whose rows differ fail} -body {
    sheet::figures_table [rows_table $rows_a] [rows_table [lreplace $rows_b 1 1 {{gain margin} {at least 10} 30 dB tt 30 31 met}]]
} -returnCodes error -result {the runs' rows differ: 'phase margin' against 'gain margin'}

# signoff's table and corner headers
test spec-1 {signoff's table as rows of eight fields, empty ones kept} -body {
    set rows [sweeps::spec_table [file join $cases datasheet_table.md]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 2 2]
} -result {3 {{output current noise at 1 kHz, worst branch} {at most 40} 13.557 pA/rtHz ff_hot 12.386 13.557 {met on the schematic}} {}}
test spec-2 {another header fails} -body {
    set path [file join $work table_header.md]
    spill $path "| Row | Limit |\n|---|---|\n| a | at most 1 |\n"
    sweeps::spec_table $path
} -returnCodes error -match glob -result {*is not signoff's}
test spec-3 {a short line fails} -body {
    set path [file join $work table_short.md]
    spill $path "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| a | at most 1 | 0.5 |\n"
    sweeps::spec_table $path
} -returnCodes error -match glob -result {*garbled line*}
test spec-4 {a missing table fails} -body {
    sweeps::spec_table [file join $work no_table.md]
} -returnCodes error -match glob -result {no table of the run*}
proc header {corner lines} {
    return "* $corner\n.include /kit/combined/corners/[lindex $lines 0].spice\n.include /kit/combined/rescap/res_[lindex $lines 1]__cap_[lindex $lines 1].spice\n.temp [lindex $lines 2]\n.param vdd=[lindex $lines 3]\n"
}
test corners-1 {each plain corner once, at-conditions and samples left out} -body {
    set spec [file join $work corners_run]
    spill [file join $spec noise tt header.spice] [header tt {tt typical 27 1.8}]
    spill [file join $spec noise ss_cold header.spice] [header ss_cold {ss high -40 1.62}]
    spill [file join $spec trim tt_temp_27_vdd_1.62 header.spice] "* tt temp=27 vdd=1.62\n[header tt {tt typical 27 1.62}]"
    spill [file join $spec loop ss_cold header.spice] [header ss_cold {ss high -40 1.62}]
    sweeps::corner_headers $spec
} -result {{ss_cold ss 1.62 -40.0 {high resistors, high capacitors}} {tt tt 1.8 27.0 typical}}
test corners-2 {a header without its supply fails} -body {
    set spec [file join $work corners_garbled]
    spill [file join $spec noise tt header.spice] [string map {".param vdd=1.8\n" ""} [header tt {tt typical 27 1.8}]]
    sweeps::corner_headers $spec
} -returnCodes error -match glob -result {*no process, passives, temperature or supply}
test corners-3 {no header fails} -body {
    sweeps::corner_headers [file join $work corners_none]
} -returnCodes error -match glob -result {no corner header under*}

# bench figures of the modes
set printed [dict create pd [dict create tt [dict create pd_supply_ua 0.012 wake_us 6.5] ss_cold [dict create pd_supply_ua 0.004]]]
test modes-1 {a row a corner, in the order given} -body {
    sheet::figure_rows $printed pd {ss_cold tt} {pd_supply_ua}
} -result {{ss_cold 0.004} {tt 0.012}}
test modes-2 {a figure a corner did not print fails} -body {
    sheet::figure_rows $printed pd {tt ss_cold} {pd_supply_ua wake_us}
} -returnCodes error -result {the pd bench at ss_cold printed no wake_us}
test modes-3 {a corner that is not recorded is noted, not skipped} -body {
    set sheet::missing {}
    list [sheet::figure_rows $printed pd {ff_hot} {wake_us}] $sheet::missing
} -result {{{ff_hot {not recorded (pd figures at ff_hot)}}} {{pd figures at ff_hot}}}

test modes-4 {two tables of the same corners side by side} -body {
    sheet::merge_rows {{tt 0.012 6.5} {ss_cold 0.004 8.2}} {{tt 9e-5} {ss_cold 3e-6}}
} -result {{tt 0.012 6.5 9e-5} {ss_cold 0.004 8.2 3e-6}}
test modes-5 {rows of other corners do not line up} -body {
    sheet::merge_rows {{tt 0.012} {ss_cold 0.004}} {{ss_cold 3e-6} {tt 9e-5}}
} -returnCodes error -result {rows of tt and ss_cold do not line up}

# sweep files
test sweep-1 {a sweep file with mixed sources} -body {
    set table [sweeps::read_table [file join $cases datasheet_temperature.csv] {corner vdd temp_c source i_ua} {vdd temp_c i_ua}]
    list [dict get $table target] [dict get $table commit] [dict get $table sources] [lindex [dict get $table rows] 3]
} -result {model-sweeps 1a2b3c4+dirty {model {extracted bank}} {tt 1.8 -40.0 {extracted bank} 16.7}}
test sweep-2 {a short row fails} -body {
    sweeps::read_table [file join $cases datasheet_short.csv] {corner vdd temp_c source i_ua} {vdd temp_c i_ua}
} -returnCodes error -match glob -result {*garbled row 'tt,1.80,27,model'}
test sweep-3 {a file with no rows fails} -body {
    set path [file join $work empty.csv]
    spill $path "# generated by make codes on commit 1a2b3c4 (source: schematic)\ncorner,code\n"
    sweeps::read_table $path {corner code} {code}
} -returnCodes error -match glob -result {*holds no rows}
test sweep-4 {written and read back, quotes and all} -body {
    set path [file join $work written.csv]
    sweeps::write_table $path codes 1a2b3c4 {schematic} {corner note value} {{tt {a, "b"} 1.5}}
    set table [sweeps::read_table $path {corner note value} {value}]
    list [lindex [split [sweeps::slurp $path] \n] 2] [dict get $table rows]
} -result {{tt,"a, ""b""",1.5} {{tt {a, "b"} 1.5}}}
test sweep-5 {a missing sweep is noted, not skipped} -body {
    set sheet::missing {}
    list [sheet::sweep datasheet_nothing.csv {corner} {}] $sheet::missing
} -result {{} {{`doc/sweeps/datasheet_nothing.csv` is missing}}}
test sweep-6 {an unclosed quote fails} -body {
    sweeps::csv_split {tt,"a,b}
} -returnCodes error -match glob -result {unclosed quote*}

# code tables
set ramp {}
for {set code 0} {$code < 16} {incr code} {
    lappend ramp [expr {10.0 + $code}]
}
test codes-1 {rising ramp: range, steps and monotonic} -body {
    set figures [sweeps::code_figures $ramp]
    list [dict get $figures low] [dict get $figures high] [dict get $figures rising] [dict get $figures monotonic] \
        [near [dict get $figures largest_step_pct] 10.0] [near [dict get $figures smallest_step_pct] [expr {100.0 / 24}]]
} -result {10.0 25.0 1 1 1 1}
test codes-2 {falling ramp: steps counted in the trim's direction} -body {
    set figures [sweeps::code_figures [lreverse $ramp]]
    list [dict get $figures rising] [dict get $figures monotonic] \
        [near [dict get $figures largest_step_pct] [expr {100.0 / 11}]] [near [dict get $figures smallest_step_pct] 4.0]
} -result {0 1 1 1}
test codes-3 {one step against the trim is no longer monotonic} -body {
    set currents $ramp
    lset currents 7 19.0
    set figures [sweeps::code_figures $currents]
    list [dict get $figures monotonic] [near [dict get $figures smallest_step_pct] [expr {-100.0 / 19}]]
} -result {0 1}
test codes-4 {the same reversal in a falling table} -body {
    set currents [lreverse $ramp]
    lset currents 7 20.0
    set figures [sweeps::code_figures $currents]
    list [dict get $figures monotonic] [near [dict get $figures smallest_step_pct] [expr {-100.0 / 19}]]
} -result {0 1}
test codes-5 {a short table fails} -body {
    sweeps::code_figures [lrange $ramp 0 14]
} -returnCodes error -result {a code table needs 16 currents, not 15}
test codes-6 {a garbled current fails} -body {
    sweeps::code_figures [lreplace $ramp 3 3 x]
} -returnCodes error -result {not a number: 'x'}
test codes-7 {a flat table has no range} -body {
    sweeps::code_figures [lrepeat 16 20.0]
} -returnCodes error -match glob -result {no trim range*}
test codes-8 {trimmed code from the trim bench, the same at every supply} -body {
    set figures [sheet::bench_figures [sweeps::read_table [file join $cases datasheet_figures.csv] {bench where figure value} {value}]]
    list [sheet::trimmed_code $figures tt] [sheet::trimmed_code $figures ss_cold]
} -result {9 13}
test codes-9 {two codes at one corner fail} -body {
    set figures [sheet::bench_figures [sweeps::read_table [file join $cases datasheet_figures.csv] {bench where figure value} {value}]]
    dict set figures trim tt_temp_27_vdd_1.8 code 10.0
    sheet::trimmed_code $figures tt
} -returnCodes error -result {the trim bench at tt trimmed to '9 10'}
test codes-10 {a corner the trim bench never ran at fails} -body {
    set figures [sheet::bench_figures [sweeps::read_table [file join $cases datasheet_figures.csv] {bench where figure value} {value}]]
    sheet::trimmed_code $figures ff_hot
} -returnCodes error -result {the trim bench at ff_hot trimmed to ''}

# a codes run as signoff sim leaves it
proc codes_run {out corners} {
    spill [file join $out netlists core.schematic.spice] ""
    spill [file join $out netlists mirror_bank.spice] "* mirror_bank, extracted by Magic\n"
    foreach corner $corners {
        set text "code = 9\nrunning = 1\n"
        for {set code 0} {$code < 16} {incr code} {
            foreach output {1 2 3 4} {
                append text "i${output}_ua_code$code = [expr {14.0 + $code + 0.01 * $output}]\n"
            }
        }
        spill [file join $out spec codes $corner command.log] $text
    }
}
test run-1 {a codes run gives the table, its source and its page} -body {
    set out [file join $work codes_run]
    set dest [file join $work codes_dest]
    codes_run $out $sweeps::corners
    sweeps::codes $out 1a2b3c4 $dest
    set table [sweeps::read_table [file join $dest codes_transistor.csv] {corner code i1_ua i2_ua i3_ua i4_ua} {code i1_ua i2_ua i3_ua i4_ua}]
    set page [sweeps::slurp [file join $dest codes.md]]
    list [dict get $table sources] [llength [dict get $table rows]] [lindex [dict get $table rows] 17] \
        [regexp {\| ss_cold \| 9 \| 14.03 \| 29.02 \| 3.568 \| 7.13 \| yes \|} $page]
} -result {{{extracted bank}} 80 {ss_cold 1.0 15.01 15.02 15.03 15.04} 1}
test run-2 {a corner that printed a code short fails} -body {
    set out [file join $work codes_short]
    codes_run $out $sweeps::corners
    set log [file join $out spec codes ff_hot command.log]
    spill $log [string map {"i3_ua_code15 = 29.03\n" ""} [sweeps::slurp $log]]
    sweeps::codes $out 1a2b3c4 [file join $work codes_short_dest]
} -returnCodes error -result {codes at ff_hot printed no i3_ua_code15}
test run-3 {a dead part fails} -body {
    set out [file join $work codes_dead]
    codes_run $out $sweeps::corners
    spill [file join $out spec codes tt command.log] "running = 0\nvr_mv = 2\n"
    sweeps::code_table $out tt
} -returnCodes error -result {codes at tt: the core is not running}
test run-4 {a netlist of another kind fails} -body {
    set out [file join $work codes_odd]
    spill [file join $out netlists ota.spice] ""
    sweeps::source_of $out
} -returnCodes error -match glob -result {unknown netlist*}

# model runs
proc model_text {} {
    set text ""
    foreach supply $sweeps::supplies {
        foreach temp $sweeps::temperatures {
            append text "sweep $supply $temp [expr {20.0 + 0.04 * ($temp - 27)}] [expr {250.0 - 0.1 * $temp}]\n"
        }
    }
    for {set code 0} {$code < 16} {incr code} {
        append text "code $code [expr {14.0 + $code}]\n"
    }
    return $text
}
test model-1 {model lines: every point and code} -body {
    lassign [sweeps::model_lines [model_text]] sweep codes
    list [dict size $sweep] [dict get $sweep {1.80 -40}] [dict get $codes 9]
} -result {81 {17.32 254.0} 23.0}
test model-2 {a missing point fails} -body {
    sweeps::model_lines [string map {"sweep 1.98 85 " "sweep 1.98 86 "} [model_text]]
} -returnCodes error -result {the model run has no point at 1.98 V and 85 C}
test model-3 {a point twice fails} -body {
    sweeps::model_lines "[model_text]sweep 1.8 27 20 250\n"
} -returnCodes error -result {point 1.80 27 twice}
test model-4 {a garbled line fails} -body {
    sweeps::model_lines "[model_text]code 3 nan\n"
} -returnCodes error -result {not a number: 'nan'}
test model-5 {a missing code fails} -body {
    sweeps::model_lines [string map {"code 15 29.0\n" ""} [model_text]]
} -returnCodes error -result {the model run gave 15 of 16 codes}

# compliance
proc ladder {currents} {
    set rows {}
    foreach vout {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2} current $currents {
        if {$current ne ""} {
            lappend rows [list $vout $current $current]
        }
    }
    return $rows
}
test compliance-1 {span within 1 % of the current at 0.9 V} -body {
    sheet::compliance [ladder {15.0 19.9 20.0 20.0 20.0 20.1 20.5 22.0}]
} -result {0.6 1.0}
test compliance-2 {the same rows in falling order} -body {
    sheet::compliance [lreverse [ladder {15.0 19.9 20.0 20.0 20.0 20.1 20.5 22.0}]]
} -result {0.6 1.0}
test compliance-3 {one output leaving the span ends it} -body {
    set rows [ladder {20.0 20.0 20.0 20.0 20.0 20.0 20.0}]
    lset rows 5 2 19.0
    sheet::compliance $rows
} -result {0.5 0.9}
test compliance-4 {one point fails} -body {
    sheet::compliance {{0.9 20 20}}
} -returnCodes error -result {compliance needs at least two points}

# sections from sweep files
proc case {name columns numeric} {
    global cases
    sweeps::read_table [file join $cases datasheet_$name.csv] $columns $numeric
}
proc line_of {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    error "no line $pattern"
}
test section-1 {integrated noise of each branch} -body {
    set text [sheet::section_noise [case noise_integrated {corner branch in_rms_na} {in_rms_na}] ""]
    list [line_of $text "| ss_rlow |*"] [line_of $text "Spectrum:*"]
} -result {{| ss_rlow | 5.6 | 5.7 | 5.8 | 5.9 |} {Spectrum: not recorded (`spectrum.csv` is missing).}}
test section-2 {compliance span of each corner} -body {
    set text [sheet::section_output "" [case compliance {corner vout_v i1_ua i2_ua i3_ua i4_ua} {vout_v i1_ua i2_ua i3_ua i4_ua}]]
    list [line_of $text "| tt |*"] [line_of $text "| ss_rlow |*"]
} -result {{| tt | 0 (end of the sweep) | 1.2 |} {| ss_rlow | 0.3 | 0.9 |}}
test section-3 {worst pair and its 3 sigma, worst second at tt and first at ss_cold} -body {
    set text [sheet::section_pairs [case pairs {corner pair sigma_pct samples} {sigma_pct samples}]]
    list [line_of $text "| tt |*"] [line_of $text "| ss_cold |*"]
} -result {{| tt | 300 | 0.5 | 0.53 | 0.49 | 0.53 (1.59) |} {| ss_cold | 300 | 0.7 | 0.65 | 0.68 | 0.7 (2.1) |}}
test section-4 {code table with the trimmed code in bold} -body {
    set out [file join $work section_codes]
    set dest [file join $work section_codes_dest]
    codes_run $out {tt ss_cold}
    set sweeps::corners {tt ss_cold}
    try {
        sweeps::codes $out 1a2b3c4 $dest
    } finally {
        set sweeps::corners {tt ss_cold ff_hot ss_rlow ff_rhigh}
    }
    set table [sweeps::read_table [file join $dest codes_transistor.csv] {corner code i1_ua i2_ua i3_ua i4_ua} {code i1_ua i2_ua i3_ua i4_ua}]
    set figures [sheet::bench_figures [sweeps::read_table [file join $cases datasheet_figures.csv] {bench where figure value} {value}]]
    set text [sheet::section_codes $table "" $figures]
    list [line_of $text "| ss_cold | 13 |*"] [line_of $text "| 9 |*"] [line_of $text "| 13 |*"]
} -result {{| ss_cold | 13 | 14.03 | 29.02 | 3.57 | 7.13 | yes |} {| 9 | **23.02** | 23.02 |} {| 13 | 27.02 | **27.02** |}}
test section-5 {model and transistor points side by side} -body {
    set text [sheet::section_temperature [case temperature {corner vdd temp_c source i_ua} {vdd temp_c i_ua}] ""]
    list [line_of $text "| tt | -40 |*"] [regexp {carries 16.7 to 16.7 uA} $text]
} -result {{| tt | -40 | 16.5 | none | 16.7 | none | -1.2 |} 1}
test section-6 {a missing sweep file makes no figure} -body {
    sheet::section_loop ""
} -result "## V-to-I loop\n\nNot recorded (`loop.csv` is missing).\n\n"

# recorded runs
test record-1 {values, rows and corners copied with the first line, every command figure and a plain deck's} -body {
    set out [file join $work record_run]
    set dest [file join $work record_dest]
    codes_run $out tt
    spill [file join $out spec values.csv] "row,where,value,unit,netlist\nnoise_1k,tt,12.9,pA/rtHz,schematic\nmismatch,\"tt, sigma of 30 samples\",0.5,%,schematic\n"
    spill [file join $out spec table.md] [sweeps::slurp [file join $cases datasheet_table.md]]
    spill [file join $out spec codes tt header.spice] [header tt {tt typical 27 1.8}]
    spill [file join $out spec ptat tt_vdd_1.8 run.log] "Circuit: ptat\nptat_ua = 10.1\n"
    sweeps::record $out extracted 1a2b3c4 $dest
    set rows [sweeps::read_table [file join $dest extracted_rows.csv] {about limit worst unit where least greatest status} {}]
    set corners [sweeps::read_table [file join $dest corners.csv] {corner process vdd temp_c passives} {vdd temp_c}]
    set figures [sheet::bench_figures [sweeps::read_table [file join $dest extracted_figures.csv] {bench where figure value} {value}]]
    list [dict get $rows sources] [llength [dict get $rows rows]] [dict get $corners rows] [dict get $figures codes tt i2_ua_code3] \
        [dict get $figures ptat tt_vdd_1.8 ptat_ua]
} -result {{{extracted bank}} 3 {{tt tt 1.8 27.0 typical}} 17.02 10.1}
test record-2 {no values.csv fails} -body {
    sweeps::record [file join $work codes_odd] extracted 1a2b3c4 [file join $work record_none]
} -returnCodes error -match glob -result {no values of the run*}
test record-3 {a garbled values.csv fails} -body {
    set out [file join $work record_garbled]
    codes_run $out tt
    spill [file join $out spec values.csv] "row,where,value,unit,netlist\nnoise_1k,tt,12.9\n"
    sweeps::record $out extracted 1a2b3c4 [file join $work record_garbled_dest]
} -returnCodes error -match glob -result {*garbled line 'noise_1k,tt,12.9'}

# ramps page
test words-1 {the extracted record's words follow what it simulated} -body {
    list [sheet::extracted_words {{extracted leaves}}] [sheet::extracted_words {{extracted bank}}]
} -result {{one with every leaf's extraction in place of its schematic} {one with the drawn mirror bank's extraction in place of its schematic}}
test words-2 {an extracted record of the schematic fails} -body {
    sheet::extracted_words {schematic}
} -returnCodes error -result {the extracted record simulated 'schematic'}
test ramps-1 {the recorded table is carried over with its date} -body {
    set path [file join $work ramps.md]
    spill $path "# Supply ramps\n\nText.\n\n| corner | start, us |\n|---|---|\n| ss_cold | 816 |\n\nNetlists as simulated: core (extracted), mirror_bank (extracted).\n\nGenerated by `make ramps` (`signoff sim ...`) on 2026-12-25. Do not edit by hand.\n"
    set text [sheet::section_ramps $path]
    list [regexp {\| ss_cold \| 816 \|} $text] [regexp {extracted leaves, `make ramps` of 2026-12-25} $text] [regexp {\n\nText.\n\n} $text]
} -result {1 1 1}
test ramps-1b {a page without its netlists line fails} -body {
    set path [file join $work ramps_bare.md]
    spill $path "# Supply ramps\n\nText.\n\n| corner | start, us |\n|---|---|\n| ss_cold | 816 |\n\nGenerated by `make ramps` (`signoff sim ...`) on 2026-12-25. Do not edit by hand.\n"
    sheet::section_ramps $path
} -returnCodes error -match glob -result {no netlists line in*}
test ramps-2 {a missing page makes no figure} -body {
    sheet::section_ramps [file join $work no_ramps.md]
} -result "## Slow supply ramp and brown-out\n\nNot recorded, `doc/ramps.md` is missing.\n\n"
test ramps-3 {a page without its generated line fails} -body {
    set path [file join $work ramps_garbled.md]
    spill $path "| corner | start, us |\n|---|---|\n| ss_cold | 816 |\n"
    sheet::section_ramps $path
} -returnCodes error -match glob -result {no description, table or generated line in *}

cleanupTests
